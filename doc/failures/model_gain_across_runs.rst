Model bench gain from points of different runs
==============================================

The first form of the model bench took each band's vmid frequency from the scan of every band and the
points at 0.30 and 0.40 V from two tuning runs, one a vctrl level. At ss (signoff sim run
/work/runs/s29/modelbench/ss, schematic) the scan's two runs ended 0.57% and 0.41% above their first
readings, while the tuning runs ended within 0.16%. The ring's lift gate and its varactor taps were
still moving 25 ns into each run (the lift fell from 0.394 to 0.381 V over the calibration's first
10 ns), so readings taken late in a run sat higher than those taken early. Ratio 8 locked in band 3,
whose vmid reading came late in the scan and whose other two points came early in their runs, and the
quadratic through them gave a local gain of 0.89 GHz/V and a bandwidth of 5.69 MHz.

Fix: the bands that a ratio picks are tuned at all three points in runs of their own, one a vctrl
level, with the same order of bands, so the three points of a band share their drift, and the scan
only places the bands. Run /work/runs/s29/modelbench/ss2 read 1.46 GHz/V and 9.60 MHz for ratio 8.
The bench refuses a tuning run whose last level, a repeat of its first, reads more than 0.5% from it,
and a scan run beyond 1%.
