Phases bench found no operating point at ff with the reworked buffers
=====================================================================

The phases bench starts its first run (search_band0) from an operating point, and every later run
from a saved state. With the reworked phase buffers (160-fin pair at 80 uA, 24:12 transimpedance
inverters on 6 kohm; buffer_edge_delay.rst) that operating point failed at ff: gmin and source
stepping failed and the transient's operating point stopped with "Timestep too small; initial
timepoint: trouble with node xbias.enb" (signoff sim run /work/runs/buffer/phases_ff, commit
8745694). The same node was named when the buffer bench's offset deck, with the bias cell and 21
buffer copies, failed at ff (buffer_offset_deck.rst); the old buffers' run at ff had converged.

Six buffers whose self-biased inverters are held at their trip points by 6 kohm give the Newton
iteration many high-gain loops, and from its zero guess it did not settle. Either an .ic or a
.nodeset on each buffer's amp, diode, mid and tail nodes (0.53, 0.53, 0.53 and 0.24 of vdd, their
balanced levels) let the same deck run at ff. The bench now writes the .nodeset into its first
run only. A nodeset seeds the iteration and does not hold the node, so the operating point found
is the one the circuit has; later runs start from saved states as before.
