Buffer offset deck stalled on the bias cell
===========================================

The first form of the buffer bench's offset figure was a dc sweep of the differential input, with
the 21 buffer copies (nominal and 20 seeds) and the bias cell in one deck. At tt ngspice gave up at
vd = 4.05 mV ("Timestep too small ... trouble with node xbias.enb", after gmin and source stepping
failed), having taken 1 min 43 s of CPU to get there, and a .nodeset on that node only moved the
stall to 7.85 mV. The same deck as a slow transient ramp (2 mV/ns, 20 ps maximum step) ran at tt
and ss in about 2 s but stopped at ff the same way at 13.3 ns, where the copies switch. Method trap,
rshunt and more decoupling on vbn did not help; a maximum step of 10 ps (or 5 ps) did, at about 10
s of CPU at ff, so the bench ramps at 2 mV/ns over +-20 mV with a 10 ps maximum step. At 2 mV/ns a
buffer delay of 50 ps reads as 0.1 mV of offset, the same in every copy, so the sigma is unchanged.

With the faster buffer of buffer_edge_delay.rst the ramp failed at ff before its first point
("Timestep too small; initial timepoint: trouble with node xbias.enb", every node NaN): ngspice
found no operating point for the bias cell and 21 copies. The deck now holds vbn at the bias cell's
own level from the bench's bias run (the tails' gates draw no dc current, so the level is the
same) and raises vdd, en, vbn and the inputs from zero in the first 0.5 ns, so the run starts from
all nodes at zero; the ramp starts at 2 ns. It runs at every corner in about 10 to 15 s of CPU.
