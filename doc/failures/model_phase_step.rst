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

Fix, not yet made: the model bench measures the pump's charge at the errors of the step (±30 and
±100 ps as well as ±1 ps) and the model's pump takes its charge from that curve. The ten-cycle run
needs its trim read after the ring's slow nodes have settled, which belongs to the loop bench's start.

At ff the bench with the comparison (signoff sim run /work/runs/s29/compare/ff, one ngspice worker)
was stopped at its 40-minute limit while the model's block runs were being retaken at a finer step,
after its two runs had taken 2018 CPU s. The comparison is therefore not called from loop_phase until
the bench runs through at every corner within its time.
