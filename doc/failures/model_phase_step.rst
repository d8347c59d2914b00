Loop model faster than the transistors after the phase step
===========================================================

loop_phase compares the model with both runs of its two-run form on the 100 ps step. In signoff sim
runs /work/runs/s29/compare/tt and ss (commit 169fdba, schematic) the model reproduced the settling
run's error before the step (-6.11 against -6.31 ps at tt, -5.35 against -5.34 ps at ss) but read
model_settle_err_pct 18.5 and 19.5 and model_ten_err_pct 45.6 and 50.5, so model_err_pct missed 20.

Cause, settling run: the model takes each pulse's charge as the pump's dc current times its width. The
charge deck of the pump bench, run as a study at the loop's code and vctrl (/work/runs/s29/compare/study,
schematic), reads the charge beyond that at zero error. A feedback edge 100 ps early moved 0.53 fC
at tt and 0.67 fC at ss, 64% and 68% of the DN current times 100 ps, while one 100 ps late moved 98%
and 93% of the UP current's. After the step every pulse is a long DN pulse, so the transistor loop
corrects at about two thirds of the model's rate and crosses zero about 30 ns later at ss.

Cause, ten cycles: the whole deck's divided period is still shortening when the trim reads it
(3209 to 3198.5 ps from 20 to 30 ns in run ten_cycle_align at tt) and goes on to 3197.0 ps, so the
ten-cycle run reaches the step with its edges drifting 1 to 3 ps earlier a cycle (-6.22, -7.20 and
-9.38 ps before the step at tt). The model starts in lock and has no such drift.

At ff the bench with the comparison (signoff sim run /work/runs/s29/compare/ff, one ngspice worker)
was stopped at its 40-minute limit while the model's block runs were being retaken at a finer step,
after its two runs had taken 2018 CPU s, so the comparison stayed out of CI until it ran through at
every corner within its time.

Fix: the model bench measures the pump's charge at the errors of the step, ±30 and ±100 ps as well
as ±1 ps, at the lock code and vctrl, and the model's pump takes each cycle's charge from that curve
(straight lines between the points, the leading output's current beyond ±100 ps). At tt the curve
reads 0.373 and 0.956 fC for a feedback edge 30 and 100 ps late and -0.195 and -0.657 fC for one 30
and 100 ps early (model bench, signoff sim run /work/runs/s32/params/tt, schematic). The curve's
four cases run in a deck of their own, three cycles long, beside the four-cycle charge run; in one
deck with the others at three cycles the zero case's charge moved from -0.0128 to -0.0228 fC and the
dead zone's probe no longer resolved, while the curve itself moved less than 0.004 fC.

The comparison is now called from loop_phase in CI. It first read 5.51, 30.86 and 6.26% at tt, ss
and ff (signoff sim runs /work/runs/s32/loop_tt, loop_ss and loop_ff, schematic and model), the ss
figure from the ten transistor cycles, whose ring was still speeding up at the step (failure note:
Ten-cycle ring still settling at ss). With that start mended it reads 5.79, 12.51 and 7.83% (settling
run 5.79, 2.85 and 6.26; ten cycles 2.31, 12.51 and 7.83; runs /work/runs/s32/loop3_tt, loop3_ss and
loop3_ff), so model_phase_step is met at every corner on this, the third recorded attempt. Before the
step the model sits 1.3 to 2.2 ps further from zero than the settling run (-5.33 against -4.04 ps at
tt), since its curve runs straight from the 1 ps point to the 30 ps one, while the pump's charge
near zero rises faster; a study deck with points at 3, 6, 10 and 15 ps as well (/work/runs/s32/
curve_study, schematic) read -0.015, -0.042, -0.069 and -0.102 fC early, which these points would
follow more closely.

The model's parameters now come from the committed parameter file of the corner, which carries a
sha256 of the corner and the sources it was measured on, so that loop_phase no longer repeats the
model bench's block runs (about 400 CPU s a corner).
