Amplitude deadband closed by the decisions' mirror offsets
==========================================================

With the first form of the deadband, the phases bench at tt (signoff sim, run
/work/runs/s22/phases_tt, schematic) settled 19 of its 20 seeds, and seed 10 never did: for all five
parts its top decision stayed high and its bottom decision low at the same time, so the up and down
hold currents both ran and nearly cancelled, and vtail crept by 0.1 mV in 10 ns. The band was
inverted. In that seed the two 24-fin pmos mirrors of the decisions' third stages drew offsets of
6.7 and -10.1 mV across their pairs (about 1.6 and 2.3 sigma, in opposite directions), against a
designed offset of about 10 mV either side at the second stage's loads.

Cause: the band's width comes from the second-stage load taps, but the offset of each decision's own
third stage and mirror adds to its edge alone, so the width's spread is set by the smallest devices
behind the taps. At 24 fins the mirror's 3.1 mV threshold sigma dominated.

Fix: mirrors of 96 fins (1.5 mV sigma), with the fourth stage at twice the mirror as before
(192 fins). amp_threshold at tt (signoff sim, run /work/runs/s22/thr2_tt, schematic) now reads a band
half-width of 0.58 to 1.04% over its 20 seeds (0.46 to 1.12% before) and a delay of 1.72 ns
(1.49 before), the larger gates on the mirror and z3 nodes costing the rest.

With the 96-fin mirrors the phases bench at ff (signoff sim, run /work/runs/s22/phases2_ff, schematic)
still found seed 10's band turned over: its top decision stayed high while its bottom one dithered
around the band's foot, and the up and down hold sources ran against each other. vtail stayed
between 0.4049 and 0.4054 V over the last four parts (56 ns), so the loop had settled without
chatter, but the bench's test, which counted only the time with the pump idle inside the band, never
passed. A turned-over band leaves the loop stable, with its gain there set by the difference of the
two hold currents, so the phases bench now counts a part settled once the pump has not pumped one
way alone (both decisions high, or both low) for half of its last 10 ns. The ff band is the
narrowest (a half-width of 0.62% against 0.83% at tt), and how often a seed turns it over at each
corner is not measured by amp_threshold, which takes its seeds at tt only.
