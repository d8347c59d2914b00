Amplitude loop chatter spur with the threshold-flat comparator
==============================================================

A bang-bang amplitude loop cycles with a period of about four loop delays Td and a vtail ripple of
about 2·Td·S peak to peak, S being the pump's hold slew. The ring's frequency then carries FM at
1/(4·Td) with a modulation index of about 4·Kvtail·S·Td², so the spur grows with the square of the
delay while the ripple grows only with the delay. The plan budgeted the ripple (2 mV pp) from S and
the comparator's delay but not the spur.

With the threshold-flat detector and comparator (1.45 ns in amp_threshold at tt) and the two-speed
pump at 0.53 mV/ns, the vco bench at tt read 2.34 mV pp of vtail at 109 MHz and a chatter spur of
-28.1 dBc (df/dvtail 8.85 GHz/V, band 14, run /work/runs/int/vco_tt4, signoff sim at tt). The
period gives an effective delay of about 2.3 ns, so the ring's own amplitude response adds about
0.8 ns to the comparison. The first comparator, with a delay of a few hundred picoseconds at
2.5 mV/ns, had read 1.02 mV pp at 677 MHz and -54.3 dBc. The same ripple moves the feedback edges
by about 2.9 ps peak at 5 GHz, and the loop bench's vtail settling check, whose 10 ns window holds
about one cycle, read the cycle as 1.4 mV of drift and refused the preset (run
/work/runs/int/loop_tt2).

Halving the hold slew (32-fin hold sources, start current kept ten times larger) halves the ripple
and the spur's index (6 dB). A spur of -50 dBc at this delay needs S near 0.04 mV/ns, which would
leave the start and every preset settling for microseconds. The fix is a deadband in the decision:
two comparisons either side of the target, the pump holding between them, so that the settled loop
stops pumping and vtail carries no tone.

The third form, now in the blocks, takes the deadband from the same detector, target pair and second
stage: each second-stage load is tapped (2870 + 260 ohm), and two third and fourth stages compare the
low end of one side with the tap of the other, so the top decision flips above the pair's balance and
the bottom one below it. Between them the amplitude pump holds, with its hold switch open as in
standby, and its start mode ends when the amplitude first enters the band from either side.
amp_threshold (signoff sim, runs /work/runs/s22/thr2_tt, thr2_ss and thr2_ff, schematic) reads a band
of plus and minus 0.83, 1.43 and 0.62% about 199.8, 197.6 and 199.0 mV at tt, ss and ff, a
delay of 1.72, 2.01 and 1.41 ns, and a half-width of 0.58 to 1.04% over the 20 seeds at tt. The
band's width follows nVT over the target pair's gain, so it is widest at ss; it must exceed the
2·Td·S step of one correction (about 1.2 mV of vtail, 0.6% of amplitude at tt). With the first form
of the deadband, the vco bench (signoff sim, runs /work/runs/s22/vco_tt and vco_ff, schematic) read
6.7e-5 mV pp of vtail at tt and 1.5e-4 at ff over the 200 ns window, whose only tone is the ring's own
ripple near 29 GHz at -167 and -161 dBc. The final form read 6.5e-5 mV pp and -166.8 dBc at tt and
1.5e-4 mV pp and -160.8 dBc at ff in the clean-clone CI run of commit 500ae35, and 2.2e-5 mV pp and
-180.0 dBc at ss in signoff sim with the start's longer span (run /work/runs/s22/vco4_ss).
