Wake from the band's bottom edge
================================

The vco bench's standby case follows the correction case: the ring sleeps with hold asserted for
100 ns while a bench current moves vtail by the held droop that the pump module measures, and
wake_vtail_mv is vtail's largest move from its held level in the first 50 ns after wake.

While the correction case drifted vtail up, the ring went to sleep near the top edge of its band,
and the droop, which lowers vtail, kept it inside the band: wake_vtail_mv read 0.38, 0.43 and 0.14
at tt, ss and ff (clean-clone CI run of commit 1fd075b, schematic). Once the correction case drifts
down, because at ss the top edge lies out of reach, the ring sleeps at the bottom edge. The droop
then takes it below the band, and when the blanking after wake ends the pump trickles up: at tt
(signoff sim run /work/runs/s25/vcodown/tt of commit d048476, schematic) wake_vtail_mv read 1.13,
over the 1 mV of DR34, with wake_error_mhz 1.88; at ss 0.56 and -13.5 MHz; at ff (run
/work/runs/s25/vcodown/ff) 1.21 mV and 0.94 MHz.

Cause: a held level at the band's edge has no room for the droop, so the wake budget holds only for
a ring that sleeps inside its band. The pump does what it should; the 1 mV budget assumes a held
level that the droop leaves inside the band.

Fix: not made. The figure stands in pending (review-DR34). A ring that sleeps at either edge is the
case the budget must cover, so the bench keeps this order.
