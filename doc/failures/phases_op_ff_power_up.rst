Phases bench's operating points at ff with the former buffers
=============================================================

With the former phase buffers back in the blocks, the phases bench's first run (search_band0, band 0
at vctrl 0.35 V with vtail held at 0.5 V) found no operating point at ff, buffer guess and 1 Tohm
shunt notwithstanding. Gmin stepping and source stepping failed, and the transient's operating point
stopped with "Timestep too small; initial timepoint: trouble with node xbias.enb" (signoff sim run
/work/runs/s24/phases/r1_ff, schematic). The node named is only where the NaN iterate surfaced. The
same deck failed again with each of the vco bench's other operating point options (gminsteps=100 and
itl1=300, noopiter with gminsteps=50, rshunt=1e10; scratch runs under /work/runs/s24/phases/scratch).

The deck ran through at ff in 19 CPU seconds when started as after power-up (uic, with the ring's
varactor taps, gates and lift preset, the pump's latch armed with both sides given, and each
buffer's amplifier nodes at their balanced levels), as the vco bench's start does. The bench now
tries the operating point first and, where it fails, runs search_band0 again from that start, and
says so on stderr. Every later run starts from a saved state as before.

A seed's run from a saved state can fail the same way. At ff seed 18's first part, started from the
nominal part's settled state with its own offsets, found no operating point, with gmin and source
stepping and the transient's operating point failing and every node diverging (signoff sim run
/work/runs/s25/phases/ff, schematic), and the bench stopped with one seed failed. The same deck ran
through at ff in 29 CPU seconds with uic, which starts the transient from the state's node voltages
without an operating point (scratch run /work/runs/s25/phases/scratch/seed18uic). A run from a
saved state whose operating point fails now starts again from that state with uic, says so on
stderr and keeps the failed log as phases_operating_point.log.
In the later run /work/runs/s25/phases/ff3, whose nominal state came from a band search started
at 0.5 V, seed 18 found its operating point, so the retry did not run there.
