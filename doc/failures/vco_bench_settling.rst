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
current. At ss the first level of every staircase, 0.25 V, read 212 to 214 mV and band 0 there
2.177 GHz (signoff sim run /work/runs/s29/vco/base_ss of the bench at commit 2dd6a50, without its
dynamic cases, schematic), against 204 to 206 mV and 2.226 GHz read settled at the same vtail within
1 mV (run short_ss4), so the amplitude row's 7.01% and range_low's 2.18 GHz at ss were readings of
that settling.

Fix: every band point is a 3 ns run of its own, read over its last 2 ns, from the settled state of
a preset run in band 0 at vmid. From that state the varactor gates already sit near their settled
mean, and the frequency of band 15 at 0.45 V moved by less than 0.03% after the first ns. The
headroom runs start from the same state and are read 14 to 16 ns after their start, since at ss
the amplitude still fell by 0.5 mV in the 12th ns. Read this way, the end bands' headroom at ss is
below the plan's 216 mV.

The first preset searched with held runs for the vtail that put the amplitude 10% over its target and
started the loop there. At ss (signoff sim, run /work/runs/s29/vco/short_ss1, schematic) the reading
that the search accepted, 230 mV at 0.560 V, was taken 2 to 4 ns after a step of 147 mV, before the
lift gates had followed. The amplitude there was already inside the loop's band, so the start did not
come down from above it, and the loop settled 22 mV lower than after the start from vdd. At ff
(run /work/runs/s29/vco/short_ff1) a reading after a step of 132 mV rose as vtail fell, and the
secant walked vtail to 0.311 V. The amplitude is a poor guide at ss in any case, because there the
ring's amplitude rises by only about 0.16 mV a mV of vtail near the band. The preset now steps a
held vtail down from vdd by 40 mV a level with the comparator in the deck, and starts the loop from
the lowest level at which both decisions still read above the band. Released at once from the held
run's state, which holds no comparator, the start at ss set its latch on the comparator's first
reading and came down at the landing slew, unsettled after 160 ns (run short_ss3), so its vtail is now
held for 4 ns first and a start that does not slew down at once is named. At ss it settled 0.7 mV above
the earlier bench's start from vdd (runs /work/runs/s29/vco/short_ss2 and base_ss), and at tt at
424.381 mV against 424.38 mV (run short_tt2 against a run of the earlier bench that was stopped and
not kept).
