Settling run at ff stopped at a pfd reset
=========================================

In signoff sim run /work/runs/s25/tworun/ff_first of commit e397a2f (schematic) the two-run form's
settling run at ff ended with "timestep too small" at 153.846 ns, with the 2.5 ps largest step of
every loop deck. The time lies 133 ps after a reference rising edge, with the reference and the
feedback both high, which is where the pfd releases its reset. It is the NaN iterate that the tool
notes describe for the whole deck at a 5 ps step, which that deck ran through at 2.5 and 1 ps. The
same run at ss went through its 442 ns at 2.5 ps.

Cause: a Newton iterate turns NaN at the reset release and is never recovered. Which device gives it
has not been traced.

Fix: a settling run that stops with "timestep too small" is retaken once at half the step, as
`settle_fine`, and settle_step_ps names the step that lock_err_ps comes from.
