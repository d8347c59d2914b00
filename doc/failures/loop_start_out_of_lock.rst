Loop deck started out of lock
=============================

The loop decks start by uic from .ic values. In the clean-clone CI run of commit 03797f8 at tt
(N = 16) vctrl read 0.291 V at the first time point against its preset of 0.3758 V and 0.198 V at
0.55 ns. It was still 70 mV low when the 100 ps step arrived, the three edges before the step read
-15.8, +13.3 and +32.5 ps, and the loop settled at 0.3615 V, 14 mV from the trimmed preset. The
transient was a re-acquisition rather than the response to a phase step. The open-loop trim run
started the same way, so its frequency was not read at the vctrl that it trimmed.

Cause
-----

A 3 ns study deck of the same loop (band 14, vctrl 0.3758 V, vtail 0.428 V, pump code 2, tt,
schematic) read vctrl at 0.291 V at the first time point while the filter's Cz node stayed at
0.376 V, so the charge left through Cp's node and not through the filter resistor. Devices'
internal nodes start at 0 V under uic and cannot be given an initial condition, so they take their
charge from vctrl in the first step. vctrl went on falling to 0.201 V by 0.68 ns while nodes without
an .ic charged up from near 0 V (the preset switch's inverted gate, which holds its pmos_sram switch
on toward vmid for about 20 ps, vmid itself, the pump's dump and source nodes, the guard follower's
tail and the monitor's tails), and then recovered from Cz through the filter resistor over tens of
ns. Giving more nodes an .ic cannot reach the internal nodes, and an operating point of the whole
loop does not converge (failure note: No operating point with dynamic and kit flip-flop nodes).

Two faults of the bench itself were hidden behind the sag.

* The trim had read the whole deck about 1% slow against the oscillator runs. With vctrl held at
  its preset the whole deck runs 2.8% fast instead (divided period 3114.1 ps at 0.3762 V in the
  trim of run /work/runs/loopstart/start_tt), so the old reading came from the sag.
* The reference source's edge was placed on the divider's edge, so the reference input crossed
  vdd/2 15.7 ps later (half the 15 ps edge, then the 1 kohm source and the input's capacitance).
  This is the first edge's -15.8 ps in the CI run, and it was -15.8 ps again with the sag removed.

Fix under study
---------------

The fix below was run on loop_phase at tt but is not yet in the bench, whose decks still start as
described above.

Each loop_phase deck of the study carries an ideal switch in the bench's own deck text that holds
vctrl at its preset from the uic start and refills the internal nodes within about 50 ps. It opens
at 28 ns in the align and loop decks, after vtail's release and the isolation switch's closing at 20
ns and before the pump is enabled 1 ns ahead of the first reference edge. It stays closed for the
whole trim run. In a 36 ns study deck with the release at 26 ns, vctrl sat within 0.8 mV of its
preset up to the release, then moved 0.5 mV in 4 ns while the guard follower's tail, floating since
the hold's release, charged from 0.37 V to 0.38 V through the follower's input gate. It was flat
from 30 ns on, so the release was moved to 28 ns.

The trim holds vctrl at the preset for 12 feedback periods and then for 8 more at a second level
2.5% of the target below, and the trim runs the line through the two readings. The align run sends
one reference pulse while the pump is off, times the reference input's delay from it, and places the
reference's crossings on the divider's edges.

loop_phase prints vctrl's largest departure from its preset between 1 ns and the step
(preset_dev_mv, at most 2 mV), the largest distance of an edge error before the step from the
settled error (pre_step_err_ps, at most 5 ps), the settled vctrl over the last 16 reference cycles
and the trim's distance from it (trim_dev_mv). The study's bench refused a run whose start is off
either budget.

Open
----

The ring's frequency is still settling when the step arrives. In a 70 ns study deck held at the
trimmed 0.3585 V the divided period read 3217.7, 3210.4 and 3205.7 ps at 26, 30 and 33 ns and
settled at 3197.1 ps by 65 ns. The varactor taps and gates rise up to 15 mV above their divider
levels in the first 20 ns, as the ring's output common mode settles and couples through the
170 fF capacitors, and decay back over about 40 ns. Starting the lift gate at its settled level
(0.446 V against the 0.49 V that the ring's initial conditions give it) changed the periods at 26
and 30 ns only to 3212.8 and 3208.0 ps. A study copy of the loop deck with every fix above (vctrl
0.35853 V, the reference delayed by the measured 15.7 ps less, stopped 4 ns after the step) read
the three edges before the step at -0.45, +4.35 and +6.65 ps and vctrl within 0.61 mV of its
preset from 1 ns to the step.

The whole run at tt with the clamp and the two-level trim but without the delay and lift fixes
(signoff sim, run /work/runs/loopstart/start_tt, schematic) gave lock_err_ps 6.52, preset_dev_mv
0.85, a settled vctrl of 0.35791 V and trim_dev_mv 0.62, and was refused with pre_step_err_ps 9.67
(edges -15.77, -7.95 and -3.42 ps). Its settled error was -6.09 ps, which is the step response's
slow tail at 400 ns rather than the pump's static offset, so the edges of the study copy above
would also miss the 5 ps budget against it. The start has to settle before the step (seeded tap and
gate levels, or an earlier release of the start), and the settled error has to be read once the
tail has gone.
