Phase buffer delay spread set the spacing once the offset was small
===================================================================

The reworked buffer described here is not in the blocks, because its input capacitance took the
amplitude row at ss past its limit (phase_buffer_ring_load.rst).

The first offset fix (128-fin sram pair at a 40 uA tail, 96-fin slvt mirror on 10 kohm, 12:6-fin
transimpedance inverters on 30 kohm, 6:6 output; commit 8244c02) read 2.00, 2.08 and 1.97 mV of
input-referred offset sigma at tt, ss and ff, about 0.58 degrees an edge at 0.29 degrees a mV.
The phases bench at tt (signoff sim, run /work/runs/buffer/phases_tt, all 20 seeds settled) still
read 3.41 degrees rms at the buffer outputs, 11.6 degrees at worst, against 0.77 at the ring.

Cause. At 5 GHz the buffer's edge moves with its delay as well as with its offset, and every
device's mismatch changes the delay. The 30 kohm resistor turned the tail's 40 uA into far more
swing than mid has, so mid clipped at the rails, the transimpedance loop let go, and amp swung 200
mV (0.28 to 0.48 V) and the diode node 190 mV. Amp then crossed its trip point 28 ps after the
input and the output 62 to 65 ps after it, about a third of a period, and that slewed delay
followed each device's current. Twenty seeded copies of that buffer driven by 5 GHz sinusoids
behind 450 ohm each showed a rising-edge sigma of 1.10 ps (1.98 degrees), against 0.32 ps that the
dc offset gives. Varying one group's offsets at a time: the pair 0.62 ps (twice its dc share), the
8-fin tail 0.47 ps (its current sets the slew), the inverters 0.45 ps, the mirror 0.29 ps and the
6:6 output 0.29 ps. A first version of that study deck loaded one 450 ohm source with all 21
copies, which cut the input slope to 3.5 mV/ps and overstated the spread (1.67 ps); each copy now
has its own source resistors.

Fix. The buffer is made fast and its swing small rather than its dc gain large: the tail is 80
uA (16 fins of the vbn mirror), the feedback resistor 6 kohm so that mid swings less and amp stays
near its trip point, the mirror 128 fins on 5 kohm (still about 0.19 V of degeneration), the pair
160 fins, the inverters 24:12 and the output 12:12. The delay is 39 ps at tt (51 at ss, 31 at ff),
and the rising-edge sigma 0.55, 0.63 and 0.49 ps (0.99, 1.14 and 0.89 degrees) at tt, ss and ff,
which the buffer bench now prints as edge_sigma_ps and edge_sigma_deg beside the dc offset (1.91,
2.02 and 1.86 mV). Steps at tt, edge sigma in ps: 80 uA tail, 5 kohm mirror, 15 kohm feedback 0.78;
8 kohm 0.72 (the tail's share fell to 0.04, the pair's to 0.38); 20:10 inverters, 128-fin mirror
and 8:8 output 0.69; 4 kohm with 24:12 inverters 0.61 (dc offset 2.26 mV); the 160-fin pair with
4 kohm 0.53 at tt but 0.69 at ss (2.27 mV), with 6 kohm 0.63 at ss (2.02 mV), which was kept.

Cost: 131 uW a buffer with its load at tt (112 at ss, 167 at ff) against 43.6 before, about 0.52
mW more for the six at tt, within the plan's 3.0 mW for them; input capacitance 4.2 fF at tt.

Result in the phases bench: 2.17 degrees rms at tt (0.77 at the ring; run
/work/runs/buffer/phases_tt2, commit 8745694), met, but 2.68 degrees at ff (0.76 at the ring, 9.0
at worst; run /work/runs/buffer/phases_ff2, commit a27b090), still missed by 0.18 degrees. The
buffer bench's edge sigma understates the phases bench's spread by about a third (at tt 0.99
degrees an edge predicts 1.6 degrees a spacing with the ring, against 2.17 read), so the next step
is to bring edge_sigma_deg to about 0.7 at every corner (more pair fins, or a lower swing still).
