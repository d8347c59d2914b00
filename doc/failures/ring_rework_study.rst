Ring rework: common mode, tail sensitivity and vtail load
=========================================================

The reworked stage has 590 ohm loads to vdd, each in parallel with a 16-fin pmos whose gate is on
vtail, a 200-fin slvt pair, an 80-fin slvt tail at 40 nm and a 400-fin enable device. A 4-fin
replica of the tail feeds a 12-fin pmos diode, and 66-fin pmos sources from vdd to each output carry
about half of the tail current past the loads. Four varactor slices a side of 136 fins at 100 nm are
coupled to the output by 170 fF, and their gates are fed through 20 kohm from taps of a divider at
0.62, 0.73, 0.84 and 0.95 of vdd, so their capacitance steps are spread over the vctrl window. The
bank's units are 116, 232, 464 and 928 fins at 100 nm with 175 fins of always-inverted fixed
capacitance, and the band drivers are six times those of the first cut. amp_pump is unchanged (5 uA
into 2 pF), since vtail now drives only gates.

The rework rebuilds an earlier study whose netlists were lost. That design had three open faults and
a fourth appeared when it was rebuilt.

Output common mode low at ss
----------------------------

The study's common mode was 0.44 V at ss, below the 0.50 to 0.60 V that the phase buffers and the
detector need. With 0.15 to 0.20 V across them, the pmos sources ran near triode and added load
conductance instead of lifting the outputs. In the rebuild at ss (vtail 0.45 V), raising their share
from 55% to 85% lifted the common mode from about 0.48 to 0.51 V and cut the amplitude from about
197 to 152 mV. The sources and their diode now run at a third of that current density and carry
about 55% of the tail current. The common mode at the 200 mV point is 0.560 V at tt, 0.498 V at ss
and 0.607 V at ff. Loads to vdd follow the supply's ±5%, so the spread over the corners (0.11 V) is
wider than the window, and ss and ff each miss it by a few millivolts.

Tail compensation in one band only
----------------------------------

The study's fifth varactor slice on vtail cancelled the ring's speed-up with tail current near 5 GHz
only (df/dvtail 1.26 times the local Kvco in band 4 at tt). The rebuild showed why. Without any
compensation, raising vtail from 0.40 to 0.45 V at tt raised band 0 by 7.6% and band 15 by 8.5% in
the first rebuild, so the speed-up is nearly the same fraction in every band and a fixed capacitance
can offset it in one band only. The fifth slice is replaced by pmos loads gated by vtail. They lose
conductance as vtail rises, which lowers every band by the same fraction. In a trial at tt with
32-fin pmos loads beside 640 ohm resistors, the same step moved band 0 by -1.8% and band 15 by
+0.2%.

The fix holds at tt only. The pmos loads see vdd - vtail, about 0.20 V at ss and 0.33 V at ff, so
they undercompensate at ss and overcompensate at ff. The final 16-fin loads beside 590 ohm sit
between the two. In band 13 at vctrl 0.35 V, with vtail ±10 mV around its 200 mV point, the
magnitude of df/dvtail is 0.34, 1.09 and 0.60 times the local Kvco at tt, ss and ff, against the
0.25 budget. This remains open.

Load on vtail
-------------

The study's coupling network put about 2.3 pF and six 10 kohm resistors on vtail. The pmos loads put
only gates there, so amp_pump keeps its 5 uA and 2 pF. The loop was closed with the present
detector, comparator and amp_pump (the vco parent as wired, vctrl at 0.35 V, hold released at 3 ns,
runs in the table at the end).

At tt the loop settles at 198 mV in bands 0, 13 and 15, within 194 ns from vtail at 0 and 125 ns
from vdd, with vtail at 0.421 V. The vtail ripple is 0.95 to 1.2 mV pp in bands 13 and 15 and 2.03 to 2.08
mV pp in band 0, just over the 2 mV budget. At ff band 0 reaches 2.96 mV pp, so the ripple in the
bottom band is open. At ss and ff the loop settles where the present comparator flips, 226.5 mV at
ss and 158.4 mV at ff, outside ±8% of 200 mV at both corners. That offset belongs to the comparator,
which is reworked separately. At ss the pump's up path climbs only 1.6 mV/ns from vtail at 0,
falling to 1.3 mV/ns as it loses headroom, and the ring starts near 0.40 V. In a 450 ns run from
vtail at 0 in band 13 the amplitude settles at 226.4 mV by 357 ns, inside the 0.4 us budget with
little margin. The settled vtail is at least 0.15 V below vdd at every corner.

Fine range short of the band step
---------------------------------

The first rebuild, with 96-fin slices and 120 fF coupling, overlapped bands 0 and 1 by only 20% at
tt. The slices were raised to 136 fins, and the fixed capacitance was cut to keep band 15 below 8
GHz. The least overlap is now 34 to 38%.

Figures
-------

Every figure comes from study decks of three stages, three banks, the band driver, the detector,
bias and the six phase buffers loaded by a kit INVx4 and 5 fF. vctrl came from an ideal source. In
the held runs vtail also came from an ideal source. Each run used gear, a 2.5 ps largest step and a
0.2 ps first step, and was read over the last 8 ns of 15 ns. The blocks are those of the commit that
brought this rework (schematic, junction areas on every device). The step-halving check was not run.

.. list-table::
   :header-rows: 1

   * - figure (held vtail unless stated)
     - tt
     - ss
     - ff
   * - vtail of the band runs (V)
     - 0.415
     - 0.470
     - 0.405
   * - band 0 at 0.25 V, band 15 at 0.45 V (GHz)
     - 1.696, 7.553
     - 1.938, 7.467
     - 1.578, 7.944
   * - least overlap of adjacent bands (%)
     - 37.8
     - 34.2
     - 34.9
   * - worst local Kvco ratio (bands 0, 8, 12 to 15)
     - 1.48 (band 15)
     - 1.50 (band 0)
     - 1.78 (band 15)
   * - band 13 at 0.35 V (GHz), local Kvco (GHz/V)
     - 4.816, 5.32
     - 5.136, 4.88
     - 4.754, 5.60
   * - df/dvtail in band 13 (GHz/V), ratio to Kvco
     - 1.78, 0.34
     - 5.30, 1.09
     - -3.37, 0.60
   * - vtail for 200 mV in band 13, margin below vdd (V)
     - 0.417, 0.283
     - 0.467, 0.198
     - 0.402, 0.333
   * - output common mode at 200 mV (V)
     - 0.560
     - 0.498
     - 0.607
   * - ring power at 200 mV (mW)
     - 3.15
     - 2.94
     - 3.93
   * - amplitude with vtail at vdd (mV)
     -
     - 273 to 291
     -

At ff the Kvco ratio passes 1.6 in bands 12 to 15 (1.62, 1.64, 1.70, 1.78), because the divider taps
follow the supply and push the capacitance steps toward the top of the window. The ring draws 3.15
mW at tt, above its 2 mW budget. The amplitude with vtail at vdd was read in bands 0, 8 and 15 at
both ends of the window only.

The loop runs used the same blocks, 2.5 ps largest step and a 0.2 ps first step.

.. list-table::
   :header-rows: 1

   * - corner, band, vtail at start
     - run (ns)
     - settled amplitude (mV)
     - settled within 3% by (ns)
     - settled vtail (V)
     - vtail ripple, last 50 ns (mV pp)
   * - tt, 0, 0
     - 300
     - 198.5
     - 194
     - 0.421
     - 2.08
   * - tt, 0, vdd
     - 300
     - 198.5
     - 125
     - 0.421
     - 2.03
   * - tt, 13, 0
     - 300
     - 198.3
     - 194
     - 0.421
     - 1.20
   * - tt, 13, vdd
     - 300
     - 198.3
     - 125
     - 0.421
     - 1.15
   * - tt, 15, 0
     - 300
     - 198.1
     - 194
     - 0.422
     - 1.01
   * - tt, 15, vdd
     - 300
     - 198.1
     - 125
     - 0.422
     - 0.95
   * - ss, 13, 0
     - 450
     - 226.4
     - 357
     - 0.512
     - 0.06
   * - ss, 13, vdd
     - 300
     - 226.5
     - 95
     - 0.512
     - 0.00
   * - ss, 15, vdd
     - 300
     - 226.5
     - 95
     - 0.514
     - 0.00
   * - ff, 0, 0
     - 300
     - 158.5
     - 127
     - 0.388
     - 2.96
   * - ff, 13, 0
     - 300
     - 158.4
     - 127
     - 0.388
     - 1.71
   * - ff, 13, vdd
     - 300
     - 158.4
     - 115
     - 0.388
     - 1.71
   * - ff, 15, vdd
     - 300
     - 158.2
     - 115
     - 0.388
     - 1.45

Of the eighteen loop starts planned (bands 0, 13 and 15 from vtail at 0 and at vdd at each
corner), these were not run: bands 0 and 15 from 0 and band 0 from vdd at ss, and band 0 from vdd
and band 15 from 0 at ff.
