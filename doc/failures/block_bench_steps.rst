Block bench decks stopped at longer steps
=========================================

The pfd bench ran its nine offsets in one deck with a 2 ps largest step, the buffer bench's offset
ramp took 10 ps, and every divider run took 50 points a cycle. The steps were lengthened to shorten the
benches, and some decks then stopped with "timestep too small".

The pfd deck stopped at 3.79 ns with a 4 ps step at tt, at the reset release after the second
reference edge, as the loop deck had at 5 ps. With each offset in a deck of its own and
chgtol = 1e-17 C, the decks ran through at 10 ps at tt and ff, but the zero-offset deck at ss stopped
at 3.85 ns, again at the reset release (signoff sim run /work/runs/s31/blocks/study/pfd10/after10_ss,
schematic).

The buffer's offset ramp with all 21 copies ran through at 20 ps at tt, ss and ff and stopped at 40 ps
at tt and ff (study decks in /work/runs/s31/blocks/study/off_tt, off_ss and off_ff, schematic).

At 25 points a cycle the divider's first 1.2 GHz run at ff (33 ps) stopped at 0.17 ns, before the
first clk edge, and was retaken at half the step (signoff sim run
/work/runs/s31/blocks/study/div33/after33_ff, schematic). The same deck stopped there at 25 and 20 ps
as well, and it runs at 16.7 ps. With the prescaler's former swallow stack, the last 1.2 GHz run at tt
also stopped at 33 ps.

Cause: as in the vco deck, a Newton iterate that turns NaN is never recovered. The kit flip-flops'
reset release is the pfd's fastest event, and the divider's dynamic nodes start from zero.

Fix: every pfd deck takes a 5 ps largest step at chgtol = 1e-17 C and the offset ramp 20 ps. The
divider takes 25 points a cycle up to 16.7 ps, so its 1.2 GHz runs keep their former step. A pfd,
offset or divider run that still stops so is retaken once at half its step.

No pfd, offset or divider run at tt, ss or ff needed a retake after the fix (signoff sim runs
/work/runs/s31/blocks/pfd_after_tt, buffer_after_tt and divider_after_tt and their ss and ff
counterparts, schematic).
