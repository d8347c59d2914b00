Whole deck's ring drifting for 30 ns after its start
====================================================

The ten-cycle runs of the loop bench closed their loop 26 ns after the start, because the divided
period of the whole deck was still moving. In the open-loop deck at tt (vctrl clamped at 0.369 V,
vtail at 0.427 V, band 14) the divided period fell from 3252 ps in the first cycle to 3181 ps at
16 ns and 3168 ps at 35 ns, a decay with a time constant of about 7 ns that still moved it by 2 ps a
cycle at 26 ns. The trim read over the last 10 ns of a 30 ns run therefore missed the settled
frequency, and the three cycles before the step carried part of the drift.

Cause: the varactor taps and gates start at their divider voltages, but under uic the varactors'
internal nodes start at 0 V and take their charge in the first steps through the 170 fF couplings.
The taps rose by 17 mV (tap 0 of stage 0 read 0.451 V over 3 to 6 ns against its 0.434 V divider
level) and returned through the 10 kohm feeds and the 35 kohm divider over about 20 ns.

Fix: every tap and gate is held at its divider voltage through a bench switch for the first 3 ns,
as the bias lines and the lift gate are. In the same deck the divided period is 3167.3 ps in the
second cycle and 3166.6 ps from the sixth on. The band runs of the preset hold the taps the same way.
With the holds the ten-cycle runs were first closed at 12 ns. At tt and ff that held (3200.1 and
3199.9 ps from 11 ns on), but at ss the period still fell from 3204.2 through 3201.2 to 3199.0 ps
over 8 to 18 ns and held within 0.3 ps only after that, and the step's correction, read against
the trend of the three cycles before it, came out with the wrong sign (signoff sim runs
/work/runs/s30/loop_t2_tt, loop_t2_ss and loop_t2_ff, schematic). The ten-cycle runs now close at
20 ns and their open runs last 24 ns, against 26 and 30 ns before. These were study decks
made from the bench's own open-loop deck, 40 ns at a 2.5 ps largest step (runs /work/runs/s30/drift,
diag and diag2, schematic).
