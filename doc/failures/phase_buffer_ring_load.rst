Reworked phase buffers loaded the ring past the amplitude row at ss
===================================================================

The phase buffer reworked for its offset (160-fin sram pair at 80 uA, 128-fin mirror on 5 kohm,
24:12 feedback inverters on 6 kohm, 12:12 output; see buffer_offset.rst and buffer_edge_delay.rst)
has 4.2 fF of input capacitance at tt against 0.7 fF, so each ring output carries about 7 fF more.
In the clean-clone CI run of commit c1c33ee the vco bench at ss read amp_err_pct 8.26% against the
8% of the amplitude row, which the former buffer met at 6.92% (clean-clone CI run of commit
500ae35). The worst points were the low bands at vctrl 0.25 V, 215 to 216.5 mV, with the settled
vtail at 0.595 V, 0.070 V below vdd (0.099 V before): the heavier load needs more tail current for
the same amplitude, and near the top of vtail's range at ss the amplitude follows the varactor's
load across the staircase more than vtail's small corrections can take back. In the same run the
held pull at tt lost its operating point with every method (trouble at vtail), which a first guess
for the buffers' amplifier nodes cured in a study deck.

The blocks first went back to the former design (24-fin pair, 32-fin mirror on 5 kohm, 4:2 inverters on
20 kohm), whose offset sigma the buffer bench reads at 5.6 to 6.0 mV.

Where the input capacitance comes from
--------------------------------------

Each ring output carries the positive input of one buffer and the negative input of another, so
its load is the sum of both. An ac run of one buffer at 5 GHz behind 450 ohm at ss reads the
following sums (study decks on the buffer bench's own netlists, schematic).

==============================================  =================  ==================
buffer                                          inputs (fF, ss)    amp_err_pct at ss
==============================================  =================  ==================
former, 24-fin pair                             0.62 + 0.56        7.01
reworked, 160-fin pair                          3.80 + 3.39        8.26
96-fin pair, 48:24 inverters (in the blocks)    2.34 + 2.28        7.62
==============================================  =================  ==================

The operating point of a 96-fin sram pair device at ss gives cgs 1.26 fF and cgd 0.92 fF, and 0.92
fF of each is the fixed fringe and overlap part, so the capacitance scales with the fin count at
about 0.025 fF a fin and input. The drain moves 0.7 to 1.5 times the input at 5 GHz (amp and the
mirror's diode) and the tail 0.42 times, so an input sees about cgs*(1 - 0.42) + cgd*(1 + 1), of
which the Miller part is a third. A cascode on the pair's drains would remove it, but at ss the
pair already has only 0.13 V beyond its saturation voltage between the tail (0.14 V) and the
diode (0.38 V), so there is no room for one at 0.665 V. Neutralizing capacitors do not help at a
drain gain near one.

The offset's floor is the pair: 15 mV*sqrt(2/n), or 15 mV times the sample deviation of the two
pair devices' unit draws over the bench's 20 seeds (1.372) over sqrt(n), which is 2.30 mV at 80
fins, 2.10 at 96 and 1.95 at 112. The smallest input capacitance that meets 2.5 mV is therefore
set by how far the later stages can be divided down.

Third design
------------

The buffer bench with groups of devices offset alone (the rest nominal) at ss split the 112-fin
pair's 2.34 mV into pair 1.95, first inverter 0.62, second inverter 0.48, mirror 0.30 and tail
0.30 mV. The inverters' trip-point mismatch reaches the input divided by gm*Rfb, so the two
transimpedance inverters were doubled to 48:24 fins, which brought them to 0.42 and 0.32 mV with
the pair at 96 fins. A 9 kohm feedback resistor did about as much (2.37 mV at ss) but slowed the
buffer by 6 ps and spread its edges more, and a 120 uA tail pushed the pair towards triode at ss
(nominal offset 4.4 mV, duty 61.6% at the high common mode).

Study runs at ss (buffer bench in a copy of the tree, schematic; sigma in mV, inputs in fF as
above): 96-fin pair 2.50 and 4.65; 112-fin pair 2.34 and 5.31; 96-fin pair at 120 uA 2.57 and
5.03; 96-fin pair on 9 kohm 2.37 and 4.80; 96-fin pair with 48:24 inverters 2.36 and 4.62; the
same on 9 kohm 2.30 and 4.75.

The blocks now hold this design: 96-fin sram pair at 80 uA, 128-fin slvt mirror on 5 kohm, 48:24
transimpedance inverters on 6 kohm and the 12:12 output.

==================================================  ======  ======  ======
buffer bench (signoff sim, schematic)               tt      ss      ff
==================================================  ======  ======  ======
offset sigma (mV)                                   2.30    2.36    2.27
offset nominal (mV)                                 0.56    1.56    0.59
offset worst (mV)                                   6.01    7.08    6.00
rising-edge sigma at 5 GHz (ps)                     0.63    0.68    0.55
rising-edge sigma at 5 GHz (degrees)                1.13    1.22    1.00
duty at 5 GHz (%)                                   51.2    50.9    51.5
duty, worst at 1.8 to 6.6 GHz or +-60 mV (%)        52.1    52.3    51.8
delay (ps)                                          37.7    48.2    29.7
power with its load (uW)                            182     155     243
input capacitance, positive input (fF)              2.64    2.34    2.81
==================================================  ======  ======  ======

Runs /work/runs/s24/buffer/buf_tt, buf_ss and buf_ff. The offset at ss read 2.3586 mV with the
ramp's largest step halved to 5 ps (scratch run /work/runs/s24/buffer/half_ss), unchanged in the
fourth digit. The disabled buffer draws 323 nA at ss (81 nA before), through the larger inverters.

The vco bench at ss with these buffers (signoff sim, run /work/runs/s24/buffer/vco_ss, schematic,
3622 CPU s) reads amp_err_pct 7.62% against 8, again at bands 0 to 3 at vctrl 0.25 V (215.2 mV),
with the settled vtail 0.084 V below vdd (0.098 V with the former buffer, 0.070 V with the
reworked one). Both fall on the line through the former and the reworked buffer's figures against
the summed input capacitance, about 0.21% of amplitude error a fF at ss. The worst local gain ratio
at ss rose to 1.64 (1.56 before). The vco bench was not run at tt with these buffers. At ff it was stopped
after its first two band runs (run /work/runs/s24/buffer/vco_ff, no figures printed), whose worst
point read 4.76% at vctrl 0.25 V by the bench's own window, against 4.69% over every point with the
former buffer.

Phase spacing
-------------

The phases bench reads rising edges only, so the duty does not enter the spacing. With the
reworked buffer at ff the buffer bench's 20 copies split as follows: the dc offset over the 6.3
mV/ps slope gives 0.30 ps of edge sigma, the part of the edge shift not explained by the offset
(the delay's spread) 0.28 ps, together 0.49 ps (0.89 degrees); a fit of edge shift against offset
gives 0.23 ps a mV rather than 0.16, because the offset also moves the delay (scratch run
/work/runs/s24/buffer/rework_ff). Two such buffers per spacing and the ring's 0.76 degrees predict
about 1.5 degrees, against the 2.68 that the phases bench read at ff, so more than half of that
spacing error does not show in the buffer bench. The phases bench has not been run with the
present buffer, whose edge sigma is 10 to 15% above the reworked one's, so phase_spacing stays
open.
