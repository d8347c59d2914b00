Feedback sweep case lost lock at ff on its own turn
===================================================

The logic bench's first feedback sweep moved the feedback that the control counts from 0 to 0.45 of
a reference period late in 4 µs and on to 0.45 early in 8 µs, in straight lines, while the PFD's inputs
followed the loop. At tt and ss locked held. At ff locked fell 90 ns after the turn, with lol set and
the cold sequence rerun (model on the model bench's parameter file of run /work/runs/s30/model_ff, block
figures from the schematic, with a preset of 0.35 V behind 53 kohm added by hand before the preset was
measured).

Cause: the turn is a step of the loop's input frequency of twice 0.036%, which the loop takes out with
a phase error above the skew window. That window is 17 ps at ff (23 ps at tt, 29 ps at ss), and the
skew bit stayed set for 18 cycles, two more than set lol. The counts never moved, so the window logic was
not at fault.

Fix: the sweep moves on raised-cosine legs (0 to 0.45 late in 6 µs, then to 0.45 early in 12 µs),
with no step in frequency, so the case checks the count windows alone. Note for the design that at ff
a frequency step of the reference near 0.07% is enough to raise lol through the skew bit.
