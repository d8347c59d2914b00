vco start judged settled while vtail still slewed
=================================================

The vco bench ends a start once the amplitude has stayed within 8% of the target for 10 ns with
vtail drifting less than 0.25 mV/ns. With the deadband at ss the start from vdd in band 0 reaches a
band-0 amplitude within 8% at once and then slews down at the 0.22 mV/ns hold slew, which passed
the drift test: the run ended at 60 ns at vtail 0.578 V while still above the band (signoff sim at
ss, run /work/runs/s22/vco_ss, schematic). That vtail preset every band's staircase, and the worst
amplitude error read 8.28%, over the amplitude row's 8%. The bang-bang loop had hidden this, because
its mean slope at its level is zero.

Fix: a start has settled only with vtail drifting under 0.02 mV/ns, a tenth of the slowest hold
slew. The same start then ran on to 130 ns and ended at 0.567 V with 203.7 mV of band-0 amplitude
(signoff sim at ss, run /work/runs/s22/vco2_ss). The chatter read keeps its 0.25 mV/ns.

That run then lost the operating point of the held band-0 probe at the new preset with all three
methods of the bench, while the same deck at 0.578 V converged. A fourth method,
`.option gminsteps=100 itl1=300`, converged on that deck (scratch runs in /work/runs/s22/optest).

With the 0.02 mV/ns test and a quiet span of 10 ns, the start from vtail at 0 at ss (signoff sim, run
/work/runs/s22/vco3_ss, schematic) was judged settled at 380 ns, after 10 ns without a correction,
and the chatter window then held the loop's last correction, a 0.39 mV step near 385 ns, with vtail
flat from 390 ns to the run's end at 580 ns. The reader found no tone above three bins and bounded the
spur with the whole step at 15 MHz, -27.8 dBc. Near the band's edge the loop corrects in bursts up
to about 10 ns apart at ss, so a start now counts as settled only after 20 ns without drift.

In the clean-clone CI run of commit 500ae35 the start from vtail at 0 at ss then first stayed quiet
for 20 ns at 400 ns, the end of the span a start was given, so that corner read no chatter at all.
The start slew needs about 270 ns from vtail at 0 to the loop's level at ss, so a start may now run
to 480 ns; signoff sim at ss with that limit (run /work/runs/s22/vco4_ss, schematic) read 2.2e-5 mV
pp of vtail and a -180.0 dBc chatter spur.
