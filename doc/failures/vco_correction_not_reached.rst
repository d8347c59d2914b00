Correction case short of the band's edge
========================================

The vco bench's correction case drifts the settled vtail upward with a bench current, 0.025 mV/ns for
40 ns and then 0.005 mV/ns for 50 ns, and reads the largest step of vtail in the slow part with the
drift taken out as one correction. It assumed that the start's landing leaves vtail just inside the
band's top edge, within about one loop delay of the landing slew (0.75 mV at tt).

At tt (signoff sim, run /work/runs/vcobench/vco3_tt, schematic) the start from vtail at 0 in band 14
slewed up to 429.5 mV at 179 ns, and the landing took it back to 428.59 mV by 184 ns, where it stayed
through the hand-over at 232 ns and the 200 ns chatter window. The drift then raised vtail by
1.25 mV, to 429.84 mV, and the pump did not act once, so the bench printed correction_found = 0 and
no correction figure. The static top edge therefore lies more than 1.25 mV above the level where the
landing stopped. The overshoot that the landing took back was the ring's amplitude running ahead of
its settled value while vtail slewed at 2.4 mV/ns, not a static excess, so the landing can stop
anywhere inside the band.

The drift must cross the whole band, which is about 3.3 mV of vtail wide at tt and about 5.6 mV at
ss. The fast drift is now twice the trickle (0.1 mV/ns) and runs until the pump first pumps down, for
at most 80 ns, and the slow drift follows for 60 ns, with the corrections read from 10 ns after the
switch. The deck prints the switch time, and a fast drift that met no correction is named. This form
has not been run yet.

That form did not reach the edge at ss either. With the 24-fin phase buffers at ss (signoff sim, run
/work/runs/s25/vco/ss_up, schematic, stopped after the start run) the start in band 13 settled at
vtail 0.5424 V and 198.3 mV; the drift, now 0.3 mV/ns for up to 100 ns, raised vtail by 30 mV to
0.5724 V while the amplitude rose only to 203.4 mV, and the pump never pumped down. At ss the ring
nears its largest amplitude there (about 0.17 mV of amplitude a millivolt of vtail), so the band's
top edge lies more than 30 mV of vtail above the start's landing, and on some parts it may not be
reachable below the supply at all. The message also printed the crossed span a thousand times too
large (8000 mV for 8 mV); it now names it in mV.

Fix: the drift runs down, towards the band's bottom edge, which every corner reaches, and the deck
ends the fast drift when the pump first trickles against it either way. At ss with a fast drift of
0.3 mV/ns (signoff sim, run /work/runs/s25/vco/ss, schematic) the fast drift met the pump 3 ns after
the cases began, and the slow drift read correction_mv 0.227 and correction_mhz 1.39. That fast
drift overshot the edge by about 1 mV in a loop delay, and at tt, where the up-drift form of 0.3
mV/ns ran in the clean-clone CI run of commit 1fd075b, the return of the overshoot ran past the
10 ns guard and read as a 0.31 mV, 2.60 MHz correction. The fast drift is therefore back at twice
the trickle for at most 8 mV, and downwards it read 0.138 mV and 1.17 MHz at tt and 0.095 mV and
0.58 MHz at ss (signoff sim runs /work/runs/s25/vcodown/tt and ss of commit d048476, schematic).
Asleep at the bottom edge after this case, the ring's wake figure at tt passes its budget (failure
note: Wake from the band's bottom edge).
