Loop trim at ss refused by the start's overshoot
================================================

In the clean-clone CI run of commit a2e9a8d (schematic) loop_phase at ss stopped at its trim:
vtail drifted 12.0 mV between 40 ns and the end of the 109 ns run, over the 1 mV allowed. The trim
starts with the amplitude pump's start mode armed, from the 0.551 V that the first settling run
had already found. At the release the start slew took vtail down to 0.538 V by 30 ns, past the
loop's own level, and the hold slew at ss (0.22 mV/ns in the vco bench) then brought it back up at
about 0.18 mV/ns, to 0.552 V at the end of the run, still rising. At tt the same trim started at
0.428 V, overshot to 0.431 V by 25 ns and was back at 0.429 V by 40 ns, within the 1 mV from there
on; why the start overshoots 13 mV at ss and 3 mV at tt has not been traced.

Cause: arming the start mode again is right for a vtail far from its level (the phases bench's
seeds), but from a level that a settled run has already found it only adds an overshoot that the
slow hold slew takes tens of ns to remove.

Fix, not yet made: start the trim with the start mode over when its vtail comes from the first
settling run, or end that run's drift check before it presets the band runs, and retake the tt
lock; the loop at ss waits for the two-run form in any case (pending as lock_corners).
