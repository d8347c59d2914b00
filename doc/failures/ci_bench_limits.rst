Block bench past its time limit in CI
=====================================

In the first clean-clone CI run of this release (commit 1e3a28e, stopped by hand after about 16 minutes) the divider
bench at ff passed its 10-minute limit and `make project` failed. The bench needs about 230 CPU s, but
`make check` starts the block benches beside `signoff run`, every bench but loop_phase runs at nice 10,
and the machine carried about 30 runnable processes on 8 cores, so the divider's nine sequential runs
took 9 to 10 minutes of wall time at tt and ss as well.

Cause: the limits were set from runs on a quiet machine, and signoff counts a bench's limit from its
own start, whatever else is running.

Fix: every bench's limit is sized for the loaded machine (30 minutes for the block benches and
amp_threshold, 40 for vco, phases and model, 44 for loop_phase), all under CI's 45 minutes. The
clean-clone CI run of commit b308108 then ran through in 52 minutes.
