Start from vtail at 0 lost its operating point at ff
====================================================

In the clean-clone CI run of commit 425aef0 the vco bench at ff passed its 100-minute limit, and
with it the range, overlap and amplitude rows at ff gave no value. Every run of the bench had ended
but the start from vtail at 0 in band 14, whose operating point failed with all three retries of
the bench: gmin stepping, then source stepping, then the transient's first point at the bias cell's
enable node (xbias.enb) each failed, with the ring's outputs, vtail at 0 and the pump's set latch
sides held. Each failed attempt cost about 400 s, because the start deck's pause loop resumed the
failed transient at each of its 40 pauses and every resume tried the operating point again, and
the third attempt, with a 10 Gohm shunt on every node, ran on for over an hour.

Two changes. The start from vtail at 0 now starts by uic, as after power-up: every node not given
starts at 0 V, and vbn, vbp, the ring's slow nodes and both sides of each pump latch are given. The
bias cell's disturbance after a uic start (failure note: Comparator wrong for 17 ns after a uic
start) then falls inside the start time that the run measures, which is the case the start figure
is for. The same ff deck ran by uic in 4.6 s for 5 ns where its operating point failed (scratch
copies of the CI run's deck). And the start deck's pause loop reads the time its transient reached
and ends at once when a run or a resume stopped short of its pause: the failing ff deck then
ended after one operating-point attempt in 9 s.
