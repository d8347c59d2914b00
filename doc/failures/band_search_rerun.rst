Band search left running across a rerun
=======================================

A ratio write 100 cycles into a search sent the sequencer back to the preset, but the search kept
counting, with the divider held, and was still busy when the sequencer entered the search again.
The new start was ignored, and the old search ended 92 cycles later on a band counted partly at the
old ratio and partly with no feedback at all. A standby during the search left it running the same
way.

Cause: the search ran on from its start pulse alone and did not see the sequencer leave its state.

Fix: the search stops whenever the sequencer is outside the search state, so every search after a
rerun, a standby or a lock timeout starts from band 8 and runs its full 338 cycles. The sequence
test writes the ratio during a search and checks the length of the next one.
