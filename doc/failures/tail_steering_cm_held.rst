Tail current steers the ring with its common mode held
======================================================

The review of the reworked ring traced its tail sensitivity to the output common mode, which falls
as the tail current rises and moves the bank and fixed MOS capacitors whose gates sit on the
outputs. The ring was given cm_feedback: a five-transistor amplifier compares the detector's
averaged common mode with 0.72 of vdd and drives the gates of the lift sources, which carry part of
the tail current past the loads. The vtail-gated pmos loads were taken out, because they cancelled
the speed-up near tt only.

The common mode is now held. In band 13 at vctrl 0.35 V with vtail held 10 mV either side of its
settled value it moves by 2.6 mV at tt and 2.4 mV at ss, against 20 mV before. The frequency still
moves. The ring speeds up with its tail current by 1.6 to 3.4% per 10 mV of vtail, about the same
fraction in every band, so the common mode was not the main path. The falling common mode of the
earlier ring had been slowing it and offset part of the speed-up, so holding the common mode made
df/dvtail larger, not smaller.

Attempts, each run with the vco parent, bias and six loaded buffers, vtail settled by the amplitude
loop for 50 ns and then held 10 mV either side for 20 ns, gear with a 2.5 ps largest step
(schematic, study decks outside the benches, figures at tt, ss and ff):

.. list-table::
   :header-rows: 1

   * - Form
     - df/dvtail (GHz/V)
     - Frequency (GHz)
   * - cm_feedback at 0.76 of vdd, 66-fin 40 nm lift sources, 40 nm pair
     - 12.0, 6.3, 7.7
     - 3.37, 4.95, 2.90
   * - the same with 132-fin 80 nm lift sources
     - 10.6, 6.8, 7.6
     - 3.31, 4.88, 2.88
   * - cm_feedback at 0.72 of vdd, 132-fin 80 nm lift sources, 40 nm pair
     - 6.1, 8.1, 7.8
     - 3.22, 4.27, 2.88
   * - the same with the 20 nm pair, 590 ohm loads
     - 7.1, 9.7, 8.5
     - 3.42, 4.80, 3.04

Runs at tt that look for the cause, with the 40 nm pair: an ideal transconductance in place of the
lift sources, which has no output conductance, gave 5.6 GHz/V at 3.26 GHz, though with the lift
nearly off and the common mode moving 11 mV. In that form an 80 nm pair gave 4.7 GHz/V at 2.99 GHz
and a 400-fin pair 5.9 GHz/V at 3.25 GHz. With real lift sources and the common mode held, an lvt
pair gave 9.0 GHz/V at 3.21 GHz and a 100-fin pair 10.5 GHz/V at 3.40 GHz. Band 0 gave 4.2 GHz/V at
1.25 GHz and band 13 at vctrl 0.45 V gave 11.7 GHz/V at 3.70 GHz, nearly the same fraction of the
frequency. At ff the settled amplitude is 163 mV with the first comparator, too little tail current
to pull the common mode down to 0.72 of vdd, so the lift sources are off there and the common mode
still follows the tail.

The budget of 0.25 times the local gain near 5 GHz asks for under 0.25% per 10 mV of vtail, about
ten times less than any form above. No sizing of the pair, the lift sources or the common-mode
reference came near it, so a ring whose amplitude is set by its tail current keeps this
sensitivity. It stays in signoff/pending with the vco bench's figure. The loop is kept clear of it by
its preset instead: vtail comes from a settled run at the lock band and vctrl and vctrl is trimmed
after the amplitude loop has settled, so no amplitude transient is left to steer the ring after the
phase step. A fix at the cause needs a frequency-neutral amplitude control, for example a tail
current that also sets a matching share of the bank's capacitance in every band, and a review
before it is built.

Bands after the gated loads came out
------------------------------------

The vtail-gated pmos loads had added conductance beside the 590 ohm resistors, so without them the
ring ran about 30% slower. In the first vco bench run of the new form, band 15 reached 4.39 GHz at
tt and 4.17 GHz at ff at vmid, and the loop's preset needed band 15 for 5 GHz at tt, which left
range_high at ff to the last 0.1 V of the window. Both runs were stopped there. The loads were lowered to 450
ohm. In the same study decks band 15 at 0.45 V then reaches 6.64, 7.64 and 6.39 GHz and band 0 at
0.25 V falls to 1.53 GHz at tt and 1.28 GHz at ff, and df/dvtail at the top of band 15 is 9.4, 11.1
and 12.8 GHz/V, 1.4 to 2.0% per 10 mV. The vco bench figures of the blocks as committed are in the
README.
