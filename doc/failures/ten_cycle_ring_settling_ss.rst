Ten-cycle ring still settling at ss
===================================

With the charge curve in the model, loop_phase's comparison at ss read model_settle_err_pct 2.85 but
model_ten_err_pct 30.86 (signoff sim run /work/runs/s32/loop_ss, schematic and model). The whole
deck's edges drifted 1.4 to 1.6 ps earlier a cycle before the step, and after it the ten transistor
cycles corrected at about half the model's rate.

Cause: the ring's frequency was still rising when the step came. In an open-loop study of the same
deck with the ring's slow nodes saved (/work/runs/s32/ssdrift, schematic) the frequency rose 35 MHz
between 4 and 18 ns with vctrl and vtail fixed. Two nodes moved. The lift gate, seeded from the
model bench's calibration run, settled 6 mV lower in the whole deck within about 12 ns. And the
varactor gates, held at their taps' level for the first 3 ns with the taps, were cut off from the
ring's swing, so at their release each coupling capacitor kept the output's level of that instant:
the gates' mean jumped up to 80 mV, decayed through their 10 kohm feeds in about 3.7 ns, and pushed
the taps, whose divider took some 20 ns to bring them back. Seeding the later runs with the first
run's averaged lift gate, taps and gates (run /work/runs/s32/loop2_ss) made it worse: the release
kick came again, the ring ran 3.8 MHz fast after the trim, and the ten cycles started 5.87 ps off
their settled error, over the 5 ps budget.

Fix: the varactor gates are no longer held, and the taps are held at their divider levels for the
first 12 ns, by which the gates have settled onto them. At their release the taps moved 0.6 mV and the
divided period held within the 2.5 ps resolution of the study from 16 ns on. In signoff sim runs
/work/runs/s32/loop3_tt, loop3_ss and loop3_ff (schematic and model) the ten cycles start within
0.2 ps of their settled error at tt and ss, and model_ten_err_pct reads 2.31 at tt and 12.51 at ss.
