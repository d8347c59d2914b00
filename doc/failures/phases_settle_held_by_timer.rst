Phases settling runs held for the landing timer
===============================================

The phases bench counted an armed part as settled only once the amplitude pump's landing timer had
tripped. The timer runs about 53 ns at tt and 79 ns at ss after the start latch sets, and the
nominal part was armed again after the band search's own settling run, so the bench waited out the
timer twice. In signoff sim runs /work/runs/s24/phases/r1_tt and r1_ss (schematic) the search's
settling run was idle in the band, vtail still to 0.001 mV between its 5 ns windows, from its fourth
14 ns part at tt and its sixth at ss, and ran on to its sixth and eighth. The nominal part then ran
four parts at tt and six at ss, although vtail was still from its first part at tt and its second
at ss. Every one of those parts costs
about 40 CPU seconds, so the two timers took about 5 CPU minutes at tt and 7 at ss. In the
clean-clone CI run of commit c1c33ee the ss bench stopped at the search's settling run while its
landing was still on at 140 ns.

Inside the band the pump is idle at every slew, so the timer says nothing about whether the ring has
settled. A part now counts as settled by vtail and amplitude alone: vtail's means over the last two
4 ns windows agree within 0.08 mV, under half of the trickle's slew over one window at every corner
(0.05, 0.041 and 0.062 mV/ns at tt, ss and ff), so a part still pumping at any slew has not settled,
and the o0-o3 amplitude agrees within 3%. The nominal part starts from the search's settled state
with the landing timer emptied, as the seeds do.

Most seeds landed within the first few ns of their first part, and then ran a second part only to
show two still windows (at ff seeds 1, 5, 8 and 10 in signoff sim run /work/runs/s25/phases/ff,
schematic, moved vtail 0.36 to 0.98 mV between the windows and under 0.02 mV between the halves of
the last). A part now counts as settled once vtail's means over the two halves of its last 4 ns
window agree within 0.04 mV, under half of the trickle's slew over 2 ns at every corner, with the
amplitude test over the last two windows kept.
