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

Fix
---

Every deck of loop_phase now starts in lock, at every corner. The earlier study form (a copy of
the bench run at tt as a 50 ns slice, in run folders that are no longer kept) led to it.

* vctrl is clamped to its preset through an ideal bench switch (10 ohm closed) from the uic start,
  which refills the internal nodes within about 50 ps, until 0.5 ns before the pump is enabled. The
  filter's Cz node starts at the same level.
* The bias lines and, in the oscillator runs and the whole deck, the ring's lift gate are held for
  the first 3 ns at the bias cell's settled levels and at the lift level of the first oscillator run.
  The common-mode detector's output and the ring's outputs start at that run's levels.
* The reference input's delay (15.7 ps at tt) is read from one reference pulse in the settling
  deck's open-loop run and taken off the edge placement.
* Each reference is placed at the edge error at which its loop settles. The settling run and the
  whole loop take it from the pump's fixed charge (failure note: Settling run started away from its
  settled error), and the ten-cycle run takes the settling run's settled error.
* The whole deck runs open loop for 30 ns at the preset vctrl, which is then trimmed by the local
  gain from its last two divider periods. An align run at the trimmed vctrl is the closed-loop
  deck's own start, identical up to the pump's enable, so its divider edge after 26 ns places the
  reference and the pump is enabled 1 ns ahead of it.
* In the ten-cycle run vtail is tied to its preset, as the amplitude loop is idle in lock. In the
  whole loop (`make lock`) the amplitude loop runs. Its first open-loop run is 80 ns long with the
  start mode armed, so vtail settles at the lock point, and the align and closed-loop decks release
  vtail from that level 8 ns in.

A restart of the whole deck from the saved node voltages of an open-loop run was tried for the
ten-cycle run, since it would keep the ring's phase and the varactor gates' settled levels. It
drifted instead. In study run /work/runs/s29/loop/study_chain (tt, schematic) the restarted deck at
a vctrl trimmed 12.9 mV down read divided periods of 3270.0 and 3245.5 ps 14 to 24 ns after the
restart, against about 3201 ps expected from the local gain, because the devices' internal nodes
most likely start at 0 V again under uic.
