Phase buffer and phases seeds past CI's time
============================================

A phase buffer on a 96-fin pair with 48:24 transimpedance inverters met the buffers' 2.5 mV offset
budget at every corner (offset sigma 2.30, 2.36 and 2.27 mV, signoff sim runs
/work/runs/s24/buffer/buf_tt, buf_ss and buf_ff, schematic) and kept the vco bench's amplitude error
at ss at 7.62%. A reworked phases bench aimed each still-pumping seed's vtail at the nominal
amplitude and settled all 20 seeds at tt with the former buffers (amp_err_pct 5.48, 2005 CPU s,
signoff sim run /work/runs/s24/phases/r4_tt).

Cause
-----

With both in the tree, the clean-clone CI run of commit 62b483f ended after 100 minutes with exit
2. The phases bench ran its full 45 minutes at tt, ss and ff on two workers each, and the vco bench
at ff, sharing the machine with them, passed its 100-minute limit, so range, overlap and amplitude
at ff gave no value. In the same run lock_err_ps read 6.32 and the vco's amplitude error 4.13% at tt
and 7.62% at ss, so neither change broke a met row by its figures.

Fix
---

Both changes were taken out, and the blocks and benches are again those of commit 450943f. The
buffer returns once the phases bench ends inside its time at every corner with it; the seeds at ss
that need vtail within 30 mV of the supply point at the ring's tail headroom, which has to grow
first.

The phases bench now ends by count. Each seed runs at most three parts (10, 8 and 8 ns) from the
nominal part's settled state, a part settles once vtail is still over the halves of its last 4 ns
window, and a seed still pumping when its parts run out is read over its last window, named
unsettled and counted in amp_err_pct. At tt, ss and ff it took 1605, 1950 and 1614 CPU s in 49, 62
and 51 runs, with 2, 7 and 3 seeds unsettled, and ended after 16, 20 and 17 minutes on two workers
beside other benches (signoff sim runs /work/runs/s25/phases/tt3, ss3 and ff3, schematic, commit
16ff8fb). That is under the 45 minutes but over the 25 CPU minutes aimed at, and well over the
plan's 8. At ss the band search and the nominal part take 520 CPU s, most of it at the landing slew
(0.21 mV/ns) over the last 8 mV of vtail, and 11 of the 20 seeds run all three parts.
