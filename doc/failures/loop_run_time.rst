Loop deck over its time limit
=============================

With the 2.5 ps largest step the whole transistor loop costs about 7 CPU seconds a nanosecond on an
idle machine and about 11 on a loaded one. The 345 ns deck of a 320 ns settling run passed the
runner's fixed 3600 s limit and was ended before it wrote its waveform.

The settling run is now 300 ns after the step, and the loop deck's limit scales with its length
(20 CPU seconds a nanosecond). A 280 ns run at tt (signoff sim, loaded machine) took 4948 CPU
seconds for the whole bench and read a lock error of 8.1 ps. Its error after the 100 ps step peaked
at -111 ps, overshot to +18 ps near 130 ns and fell to 4.4 ps by 272 ns, as a linear model of the
same loop predicts (8 kohm, 14 pF and 0.7 pF, 8.1 uA at 7.26 GHz/V, N = 16). The slow tail comes
from the filter's 1.4 MHz zero. The extra 20 ns puts the last 16 reference cycles about 2 ps lower.

In the clean-clone CI run of commit 425aef0 the tt bench passed its 105-minute limit before its
loop deck ended, and lock_typical and power gave no value. Its presets alone had taken 53 minutes:
two 200 and 80 ns settling runs for vtail and seven band runs of 40 ns each. The band runs only
place the band and a first vctrl, since the trim corrects vctrl in the whole deck, so they now hold
vtail at the first settling run's level for 14 ns, and that run is 80 ns. The second settling run is
gone: the trim, which runs the whole deck at the lock band and vctrl anyway, now starts with the
pump's start mode armed and its settled vtail presets the loop decks. At tt (signoff sim, run
/work/runs/s21/loop_phase-tt, schematic) the presets took 6 minutes, the trim 11 and the bench
4512 CPU seconds in all, 3265 of them in the 441 ns loop deck, with lock_err_ps 8.10.
