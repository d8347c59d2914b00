Comparator wrong for 17 ns after a uic start
============================================

With the vco deck started by uic from preset nodes, vtail fell for about 15 ns after its release,
whatever its preset and hold time, and came back only after an overshoot. In band 7 at tt and
vmid (study decks, 5 ps step) a preset of 418.2 mV fell to 404.4 mV and the amplitude to 183 mV
before the loop turned at 17 ns from the start, both with a 2 ns and with a 6 ns hold, and a preset
5 mV lower fell just the same. The staircases therefore waited 28 ns before their first level.

The cause is the bias cell, not the amplitude loop. A uic start leaves the devices' internal drain
nodes at 0 V, which cannot be given an initial condition. Their first picoseconds pull vbp to 0.97 V
and vbn to 0.26 V, and the bias cell's start-up device then holds them off their values until about
18 ns, so the comparator's target current is wrong for that long. Presetting every other node from
a settled run did not change this.

Every vco deck now starts from an operating point with vtail, the ring's outputs and the varactor
taps held, and vbn and vbp given as node sets. In the same study deck vtail then stayed at
418.3 mV within 0.2 mV from its release at 2 ns, and the frequency no longer crept up with the slow
varactor bias. The lift gates are found by the operating point with the ring still, so cm_feedback
still takes about 15 ns to settle them once the ring oscillates. The pulls keep their 16 ns for
that reason. From the operating point they read df/dvtail 8.31 GHz/V at band 14 and 0.35 V at tt
(8.81 GHz/V with 6 ns), against 5.13 GHz/V in the clean-clone CI run of commit 97b3a81, whose uic
pulls were read at 14 to 16 ns while the bias cell was still recovering (signoff sim at tt). Which
of the two values holds has not been settled.
