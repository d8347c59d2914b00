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

With the new detector, comparator and pump, the operating point of a few runs still failed at tt
(the headroom run of band 10, gmin and source stepping and the transient operating point all
failing at xbias.enb). The same deck converged with ngspice's direct iteration skipped and 50 gmin
steps (noopiter, gminsteps=50), and with a 10 Gohm shunt on every node; it did not with itl1 and
itl6 at 1000 or gmin at 1e-10. With gmin stepping in every run, the headroom run of band 0, whose
direct iteration had converged, failed in turn (run /work/runs/int/vco_tt3). The vco bench now
tries the three in turn on a run whose operating point is lost (the direct iteration, gmin stepping
from the start, then the shunt, whose 70 pA a node is far below every current the bench reads), keeps
each failed log, and prints how many runs needed a retry (operating_point_retries).
