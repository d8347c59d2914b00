Phases seeds left to the amplitude pump's trickle
=================================================

Each seed of the phases bench starts from the nominal part's settled state with the pump's start
mode over, so its landing timer has already tripped and only the trickle (about 0.04 to 0.05 mV/ns
at tt) moves vtail toward the seed's own level. A part counts as settled once vtail's means over its
last two 5 ns windows agree within 0.1 mV, under half of the trickle's slew over one window. At tt
(signoff sim, run /work/runs/phases/phases_tt, schematic, with the pump's earlier 40 ns landing
timer, which the seeds do not use) 18 of the 20 seeds settled within 70 ns, and their vtail lay
between 0.4259 and 0.4309 V against the nominal part's 0.4274 V. Seeds 3 and 10 did not. Both
decisions read below the band for the whole of their last 10 ns, and vtail had climbed 2.3 and 3.4
mV in 70 ns and was still moving 0.18 and 0.25 mV between the windows.

Cause: a seed's level lies up to about 4 mV of vtail from the nominal part's, and the trickle, which
is sized for one correction in lock, takes about 100 ns to cover that. The landing slew (0.25 mV/ns)
would cover it in about 15 ns, but it runs only until the landing timer trips, about 50 ns after the
start latch sets at tt.

Fix: each seed starts from the nominal settled state with the start latch kept set and the landing
timer emptied, so the landing slew takes out the seed's offset. Inside the band the pump is idle at
either slew, so a seed counts as settled by its vtail and amplitude alone and need not wait for the
timer's trip, which would cost about 55 ns a seed at tt and 80 ns at ss. In signoff sim run /work/runs/s24/phases/r4_tt (schematic) every one of the 20 seeds settled in
this form at tt, 5 of them in their first 12 ns part and the slowest in 52 ns, between 0.4267 and
0.4367 V of vtail against the nominal part's 0.4276 V.
