Phases seeds at ss short of amplitude near the nominal vtail
============================================================

At ss (signoff sim, run /work/runs/phases/phases2_ss, schematic) the nominal part settled in 84 ns at
198.1 mV with vtail at 0.5431 V, and 8 of the 20 seeds settled at once from its state, at 196.9 to
204.9 mV. Twelve did not. Seeds 2 and 18 read 4.1 and 6.0% above the target and trickled down. Seeds
4, 5, 11, 12, 14 and 15 read 176 to 185 mV, 8 to 12% below the target, with both decisions below the
band, and their trickle raised vtail by only 1.5 to 2.8 mV in 70 ns while the amplitude did not move.
With vtail held, seed 4 read about 191 mV at 0.60 V and 197 mV at 0.64 V after 14 ns (scratch runs
from its last state, /work/scratch/phases/probe), so its band lies within about 30 mV of the 0.665 V
supply.

Cause: near 0.54 V at ss the amplitude rises only about 0.07% a millivolt of vtail (0.3% at tt), so
the ring's own spread of about 10% in amplitude at one vtail needs on the order of 100 mV of vtail.
That is more than the trickle covers in any bench run and more than the 0.1 V of vtail margin left
below the supply.

On this release's blocks (signoff sim run /work/runs/s24/phases/r4_ss, schematic, stopped during
seed 11) the nominal part settled at 198.0 mV with vtail at 0.5428 V. Seeds 4, 5 and 11 read 182.6,
180.1 and 183.9 mV there, 8 to 10% low, and with vtail stepped up they read 196.2 and 196.5 mV at
0.632 and 0.643 V (seeds 4 and 5, parts still pumping) and 195.8 mV at 0.593 V (seed 11). Their
levels therefore lie within about 30 mV of the supply, past the 0.1 V of vtail margin.

In signoff sim run /work/runs/s25/phases/ss3 (schematic, nominal vtail 0.5422 V) seeds 4, 5, 12, 14
and 15 stepped vtail up to 0.616 to 0.640 V and read 194.1 to 194.8 mV, and seed 14 left 24.8 mV
below the 0.665 V supply (seed_vtail_headroom_mv_min).

Fix, not yet made: the ring's amplitude at ss must depend on vtail more steeply near its settled
level (more tail headroom, or a lower settled vtail), so that a seed's level stays inside the vtail
window.

Tail width study (scratch runs /work/runs/s25/tail/long_ss_b14_35, schematic): the ring with its six
loaded buffers at ss, band 14, vctrl 0.35 V, vtail held, read over 32 to 40 ns. Runs of 14 ns read
inside the uic start's disturbance of the ring at ss (4.75 against 5.21 GHz and 224 against 199 mV in
band 13) and are not used. With today's 80-fin tail the amplitude reads 173.1, 193.8, 204.2 and
211.4 mV at vtail 0.46, 0.52, 0.58 and 0.64 V, so the target lies near 0.53 V, where the amplitude
rises about 0.17 mV a millivolt of vtail, and the largest amplitude below the supply is only about 6%
over the target. With a 120-fin tail at the same length it reads 203.2, 218.1, 231.0 and 240.8 mV:
the target moves to about 0.45 V, the slope there is about 0.25 mV a millivolt and the largest
amplitude about 20% over the target. df/dvtail near the target rises with it, from about 7.6 to
about 9.9 GHz/V, so a wider tail needs a smaller correction charge (a larger hold capacitor or a
smaller trickle) to keep one correction within 1.5 MHz. The rework has not been made. The phases bench counts these seeds with their amplitude and vtail, and names those still
pumping as unsettled. Seeds 5, 14 and 15 were first named as
runaways, because their amplitude fell while the ring settled from the nominal part's state; a
runaway now also needs vtail to move the amplitude farther from its target.
