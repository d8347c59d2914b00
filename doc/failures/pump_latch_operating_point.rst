Operating point lost with both sides of the start latches held
==============================================================

The amplitude pump's two start latches are bistable, so a vco deck that starts from an operating
point must say which state they are in. The first form held both sides of each latch and of the
blanking inverters with initial conditions (above, aboveb, below, belowb, ramp, ready, readyb). At tt
the operating point of the band 10 staircase then failed (singular matrix at the above latch's
pull-up device, then timestep too small at xbias.enb), and the vco bench stopped there (run
/work/runs/int/vco_tt1, signoff sim at tt).

The decks now hold only the set side of each latch and the blanking ramp (above, below and ramp at
vdd for a run preset near lock, at 0 for a start from a rail), and leave the other sides to the
operating point. The same band 10 deck then converged in either state. The loop decks start with
uic and take the same three nodes.
