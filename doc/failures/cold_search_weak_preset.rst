Cold search ends a band high behind the weak vmid preset
========================================================

The first cold runs of the loop model with the Verilated control started from a discharged filter and
locked at every corner within 4 µs, but the band search ended one band above the band that its own
rule picks from the bands' frequencies at 350 mV, at every ratio that was run. The model bench's runs
/work/runs/s30/ctlmodel/params/tt and ss (block figures from the schematic, loop and control from the
model) show it.

Cause: the preset is the 100 kohm divider of the loop filter behind its switch. Its dc sweep reads
0.350 V behind 53.4 kohm at tt and 0.334 V behind 65.3 kohm at ss, from 0 V. With Cz charged through
Rz, vctrl is 0.17 V when the search starts at tt and 0.30 V when it ends, so every count reads the
ring slow and the search settles high. At pump enable vctrl is still below vmid, at ss below the
monitor's 0.27 V. The loop then drives vctrl to the low rail, the lo flag holds for 32 cycles, and the
band is stepped down once.

.. list-table:: Cold runs from a discharged filter, model
   :header-rows: 1

   * - corner, N
     - band at search end
     - vmid pick
     - vctrl at pump enable (V)
     - band and vctrl in lock
     - cold lock (ns)
   * - tt, 8
     - 8
     - 7
     - 0.296
     - 7, 0.343 V
     - 2384
   * - tt, 12
     - 13
     - 12
     - 0.296
     - 12, 0.330 V
     - 2394
   * - tt, 16
     - 15
     - 14
     - 0.235
     - 15, 0.273 V (no step)
     - 1606
   * - ss, 8
     - 4
     - 3
     - 0.244
     - 3, 0.300 V
     - 2614
   * - ss, 12
     - 11
     - 9
     - 0.244
     - 10, 0.296 V
     - 2621
   * - ss, 16
     - 14
     - 13
     - 0.244
     - 13, 0.324 V
     - 2707

At tt and N = 16 the loop holds band 15 at 0.273 V, 3 mV above the lo flag, where the band's tuning
is extrapolated below its measured points. The rail step and the lock timer that restarts with it
recover every case, so the cold lock stays inside 4 µs, but each takes 0.6 to 1.0 µs of it. At ss and
N = 12 the search ends two bands above its pick and the loop locks one band above it.

The filter's Cz was then raised to 17 pF for the phase margin at ff, which slowed the weak preset
further, and at ss and N = 16 the cold lock took 5094 ns against the 4 µs row (signoff sim run
/work/runs/s30/params17/ss, model on schematic block figures).

Fix: a strong divider of two 2 kohm resistors between a 22-fin header and a 16-fin footer, on only in
preset, drives vmid, and sram switches of 8 fins connect it to vctrl and to Cz's node. The fin ratio
of header and footer was chosen from operating points of the filter at each corner, which put vmid
0.3 mV above vdd/2 at tt, 2.6 mV below at ss and 2.2 mV above at ff (8 and 8 fins left it 18, 27 and
12 mV low; scratch decks in /work/runs/s30/preset). The model bench now reads the preset at 0.350,
0.330 and 0.370 V behind 2.16, 2.98 and 1.58 kohm at tt, ss and ff. Every cold run's search ends on its
vmid pick, and the cold lock takes 2150 to 2288 ns at tt, 2221 to 2464 ns at ss and 2102 to 2125 ns at ff
over N = 8, 12 and 16 (signoff sim runs /work/runs/s30/params19/tt, ss and ff). The model's preset is
the dc sweep's Thevenin source on vctrl alone, so it leaves out the switch onto Cz's node and is slower
than the circuit. The pump bench's standby leakage on vctrl at ss rises from 0.015 to 0.026 nA with the
larger switches (signoff sim runs /work/runs/s30/pump17_ss and pump19_ss).
