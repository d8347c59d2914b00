pfd widths read in the first reference cycle
============================================

The pfd bench and the model bench's reset-delay run read each UP and DN width from the second rising
and falling crossing of the output, meaning the second reference cycle. Under uic every output first
rises for about 30 ps at 0 ns (a rerun of the bench's zero-offset deck at tt with its outputs written,
/work/runs/s32/pfdstudy, schematic: UP rose at 0.001 ns and fell at 0.033 ns), so the second crossing
was the first reference cycle's, whose flip-flops start from the uic state.

Fix: the widths are read from the first crossings after a moment 0.15 ns before the second cycle's
earliest edge (the feedback 80 ps early), in the decks' existing length. The least pulse moved from
87.17, 125.44 and 61.49 ps to 87.37, 125.79 and 61.63 ps at tt, ss and ff (signoff sim runs
/work/runs/s32/pfd_tt, pfd_ss and pfd_ff against the clean-clone CI run of commit dd9358a, schematic).
