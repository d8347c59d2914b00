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
window. The phases bench counts these seeds with their amplitude and vtail, and names those still
pumping as unsettled. Seeds 5, 14 and 15 were first named as
runaways, because their amplitude fell while the ring settled from the nominal part's state; a
runaway now also needs vtail to move the amplitude farther from its target.
