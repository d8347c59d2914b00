Phases bench's first operating point at ff with the former buffers
==================================================================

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
