Phases seeds over the bench's CPU share
=======================================

The phases bench took 954 CPU s at tt on this release's blocks (signoff sim run
/work/runs/s30/phases/base_tt, schematic), 742 s of it in the 20 seeds, against a share of 720 s a
corner for the whole bench. A seed ran a 5 ns held probe and one to three free parts of 6 ns. The
free deck, with the amplitude pump's 143 devices, needed 1.96 ms of device evaluation an iteration
against 1.04 ms for the held deck, so a free nanosecond cost about 3.2 CPU s and a held one 1.7.

A seed whose pump is idle keeps vtail still, so the pump can be left out of its runs once the
comparator shows it idle. Each seed now runs held with its comparator kept and is settled when both
decisions never agree over the last 2 ns of a check, which the free loop's vtail test also demands,
and its amplitude moved within 3% between the last two windows. A check that ends pumping hands the
next one a vtail stepped the pump's way.

Three forms failed on the way.

- Checks of 6 ns and then 4 ns from an unsettled probe (signoff sim run /work/runs/s30/phases/n1_tt)
  took 775 CPU s, and 12 of the 20 seeds needed more checks, because the 4 ns checks read decisions
  from before their step and stepped again.
- With the seed's own bias point and a settled lift (failure note: Phases seeds read while their
  bias lines settle), checks of 5 ns took 695, 812 CPU s at tt and ss (runs n2_tt, n2_ss). At ss
  the amplitude rises only about 0.15 mV a millivolt of vtail, so seeds whose band lies tens of mV
  away ran all four checks, and six were stepped to the supply and checked there again.
- With 4.5 ns checks (runs n3_ss and n3_ff) ss took 814 CPU s and ff 757 s, and at ff seed 6 read
  215.7 mV, 8.7% over the target. Near a band's edge the comparator is slowest: at 0.4084 V seed 6's
  decisions turned into the band 0.5 ns into the last window, the check counted as pumping, and the
  next one was stepped 2 mV past the edge, where the free loop would have stopped.

Fix: a check whose decisions have turned into the band by its end runs again at the same vtail, a
seed whose pump pushes against a rail is read there as unsettled, and a seed takes at most three
checks.

In this form the bench took 626, 690 and 723 CPU s at tt, ss and ff with one worker, beside other
benches on the same machine (signoff sim runs /work/runs/s30/phases/f_tt, f_ss and f_ff, schematic),
so ff sits at the share with no margin. At ss 11 of the 20 seeds were still pumping after their
three checks (4 in the former form): seeds 4, 5, 11, 12, 14 and 15 were stepped to within 20 mV of
the supply or onto it and read while their amplitude still rose 4 to 6% between the last two
windows, because the lift's slope with vtail, taken 8 mV either side of the aim, does not hold over
steps of 30 to 50 mV.
