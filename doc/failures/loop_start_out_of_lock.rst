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
an .ic charged up from near 0 V (the preset switch's inverted gate, vmid, the pump's dump and source
nodes, the guard follower's tail and the monitor's tails), and then recovered from Cz through the
filter resistor over tens of ns. An operating point of the whole loop does not converge (failure
note: No operating point with dynamic and kit flip-flop nodes).

Three more faults were hidden behind the sag.

* The trim had read the whole deck about 1% slow against the oscillator runs. With vctrl held at
  its preset the whole deck runs 2.2% fast instead (divided period 3131.0 ps at 0.3758 V, study run
  /work/runs/s24/loop/study/r2, schematic), so the old reading came from the sag.
* The reference source's edge was placed on the divider's edge, so the reference input crossed
  vdd/2 15.7 ps later (half the 15 ps edge, then 8.2 ps through the 1 kohm source and the input's
  capacitance). This is the first edge's -15.8 ps in the CI run.
* The ring's frequency settles for about 40 ns even with vctrl and vtail held. In a 70 ns open-loop
  deck at 0.3585 V (study run /work/runs/s24/loop/study/r1) the divided period read 3276.7 ps at
  7 ns, 3233.0 ps at 30 ns and 3218.5 ps at 40 ns, and settled at 3213.2 ps by 65 ns. A save of
  every node of the align deck (study run /work/runs/s24/loop/study/r3) showed why. vbn and vbp
  left their initial conditions in the first ns (vbn 0.264 V at 3 ns against 0.369 V, vbp 0.84 V at
  1.5 ns) and took about 20 ns to come back. The common-mode detector's output, whose internal nodes
  start at 0 V, read 0.93 V at 1.5 ns, so the lift gate rose from 0.451 to 0.56 V and the outputs'
  common mode fell to 0.472 V before the common-mode loop brought it back to 0.506 V at 20 ns. That
  swing reached the varactor taps through the 170 fF couplings (tap0 0.437 V at 5 ns, 0.448 V at
  16 ns, 0.436 V at 35 ns), and the taps set the frequency.

Fix under study
---------------

The form below was built on a copy of loop_phase and run at tt, but it is not yet in the bench,
whose decks still start as described above. Each of its decks carries bench switches (ideal,
10 ohm closed) in the bench's own deck text.

* vctrl is held at its preset from the uic start, which refills the internal nodes within about
  50 ps. The switch stays closed for the whole trim run and opens at 38 ns in the align and loop
  decks, after vtail's release at 20 ns and before the pump is enabled 1 ns ahead of the first
  reference edge after 40 ns. The phase step comes three reference cycles later.
* vbn and vbp are held at the bias cell's settled levels and, in the align and loop decks, the lift
  gate at the level the trim read, for the first 8 ns.
* The align and loop decks start the varactor taps and gates and the common-mode loop's nodes at
  the levels averaged over the trim's last 5 ns.

The study's trim runs the whole deck open loop twice, side by side, at the oscillator runs' vctrl and at
2.5% of the target frequency below it, each read over 12 divider periods from 40 ns. vctrl, vtail
and the seeds are interpolated between the two runs to the target. Each trim run also sends one
reference pulse at 10 ns while the pump is off, and the reference's source leads the divider's
edges by the delay measured from it.

The study's loop_phase prints vctrl's largest departure from its preset between 1 ns and the step
(preset_dev_mv, at most 2 mV), the largest distance of an edge error before the step from the
settled error (pre_step_err_ps, at most 5 ps), the settled error and vctrl over the last 16
reference cycles, and the trim's distance from that vctrl (trim_dev_mv, at most 2 mV). A run outside
any of the three budgets is refused after its figures are printed. The ss and ff slices print
preset_dev_mv and the edges, but no settled figure, so they refuse nothing.

Study figures
-------------

All at tt, schematic, with the preset of the clean-clone CI run (band 14, pump code 2, vtail
0.428 V) and the bias cell's levels.

.. list-table::
   :header-rows: 1

   * - study run
     - form
     - result
   * - /work/runs/s24/loop/study/r2
     - vctrl clamp to 28 ns, two-level trim, reference delay, taps and common-mode seeds, 4 ns after
       the step
     - trim 3131.0 and 3212.7 ps at 0.3758 and 0.3586 V (7.54 GHz/V), trimmed 0.3613 V,
       reference delay 15.70 ps, preset_dev_mv -0.73, edges before the step -0.30, +9.60 and
       +15.59 ps
   * - /work/runs/s24/loop/study/r4
     - as r2 with vbn and vbp held for 5 ns
     - divided period 3209.5 and 3206.5 ps at 30 and 33 ns (r2's align: 3220.1 and 3214.0 ps)
   * - /work/runs/s24/loop/study/r5, r6
     - as r4 with the bias held for 20 and 12 ns, vctrl released at 38 ns
     - identical periods, 3205.8, 3202.0 and 3201.2 ps at 33, 39 and 43 ns

The seeds alone left the periods of r2 as they were in r1, the bias switches took about half of
the remainder off, and a longer bias hold changed nothing, which led to the lift gate's hold.

The study's bench ran at tt with a 50 ns slice after the step (signoff sim with LOOP_SETTLE_NS=50,
run /work/runs/s24/loop/slice_tt, schematic). The trim read 3115.8 and 3212.6 ps at 0.37613 and
0.35952 V (9.31 GHz/V over that span) and trimmed to 0.36165 V. The align deck's divided period
read 3202.3, 3200.7 and 3200.4 ps at 33, 39 and 42 ns. vctrl stayed within 0.36 mV of its preset
from 1 ns to the step (preset_dev_mv -0.36), the reference delay read 15.7 ps, and the three edges
before the step read -0.27, -0.25 and -0.47 ps. With the pump off the vctrl switch supplied 1.15 nA
of leakage, about 0.46 ps of static error at the pump's 8 uA. After the step the error read
-100.6 ps and -29.4 ps 48 ns later. The bench took 3100 CPU s, 1042 of them in the 100 ns loop deck,
and 24 minutes of wall time on a loaded machine before the loop deck (presets 7, the two trim runs
10, the align run 7).

Open
----

The studied form has run at tt only as the 50 ns slice above. No whole loop_phase run with it
exists yet, so lock_err_ps, the settled error and pre_step_err_ps against it are not shown, and the
form is not proven to keep lock_typical. An earlier whole run with the vctrl clamp and a two-level
trim, but with neither the reference delay nor the bias and lift fixes, gave lock_err_ps 6.52,
preset_dev_mv 0.85 and trim_dev_mv 0.62, and was refused with pre_step_err_ps 9.67 against a
settled error of -6.09 ps (that run's folder is lost). A settled error near -6 ps is larger than a
linear model of the loop leaves 400 ns after the step (about 0.6 ps for a damping near 1 and a
natural frequency of 17 Mrad/s), so it is more likely a static offset of the loop (the pump's
mismatch and the leakage that it must supply) than the step response's tail. The slice's
leakage and the pump bench's 1.0 ps offset at tt point the other way, toward a tail: if the last 16
cycles read near -6 ps again, the bench refuses the run, and the settled error then has to be read
with the tail taken off (or the edges before the step placed at a known offset).

The form does not yet cost less. The two trim runs are 83 ns each against one of 109 ns, the align
run is 45 ns against 35, and the loop deck starts its reference 10 ns later (about 452 ns against
441), so the bench runs about 80 ns more of the whole deck, 9 to 14 CPU minutes at the 7 to 10.5
CPU s a ns seen, while its wall time before the loop deck stays near that of the single trim. The edges before the step are flat from 42 ns on, so the release and the
first reference edge can come earlier once a whole run has shown the settled figures.
