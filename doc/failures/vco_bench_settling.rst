vco bench read before the ring settled
======================================

The vco bench read every band as a staircase of vctrl with the amplitude loop running, each level
2 to 4 ns after its step, and the headroom of every band 2 to 4 ns after an operating point found
with the ring still. Study runs at tt (schematic, /work/runs/s29/vco/exp) showed that neither had
settled. After a step of vctrl from 0.25 to 0.35 V in band 15 the frequency still rose by 9 MHz a ns
2 ns after the step and by 4.6 MHz a ns 8 ns after it, because each varactor gate is kicked through
its slice's own capacitance and relaxes through its feed with a time constant of about 7 ns. The
staircase therefore read that level about 1% low. The amplitude of band 15 with vtail at vdd read
308 mV 2 to 4 ns into the run and 276 mV 10 ns later, once the lift gates had followed the tail
current.

Fix: every band point is a 3 ns run of its own, read over its last 2 ns, from the settled state of
a preset run in band 0 at vmid. From that state the varactor gates already sit near their settled
mean, and the frequency of band 15 at 0.45 V moved by less than 0.03% after the first ns. The
headroom runs start from the same state and are read 14 to 16 ns after their start, since at ss
the amplitude still fell by 0.5 mV in the 12th ns. Read this way, the end bands' headroom at ss is
below the plan's 216 mV (vtail-headroom-ss in signoff/pending).

The preset's held search first held vtail at 0.80 and then 0.62 of vdd. At ff (signoff sim, run
/work/runs/s29/vco/short_ff1, schematic) the amplitude 2 to 4 ns after that 132 mV step read
196 mV and then 268 mV while vtail stayed at 0.456 V, and the secant through that reading walked
vtail down to 0.311 V, where the search gave up after six runs. The search now starts at 0.65 and
0.69 of vdd, moves vtail by at most 40 mV a run, and steps toward its aim wherever two readings
fall with vtail.
