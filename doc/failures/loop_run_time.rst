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
