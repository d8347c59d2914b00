Threshold-flat amplitude comparison too slow for the amplitude loop
===================================================================

A detector and comparator were built to hold the amplitude target flat over temperature and under
mismatch. Six 500-fin lvt followers in weak inversion shared one source node on 20 kohm, against six
2000-fin replica followers at the common mode on 5 kohm. The target was the threshold difference of
a 24300-fin sram device on the detector's node and an 8000-fin rvt device on the replica's node in
one differential pair on 1.5 kohm loads, followed by three gain stages and a rail-to-rail
inverter. Driven by ideal six-phase 5 GHz sinusoids through 480 ohm (the amp_threshold bench, tt),
it flipped at 200.6 mV with a 20-seed sigma of 0.51%, and at 197.9 mV (ss) and 201.0 mV (ff).

The flip point on a rising ramp of 2.4 mV/ns was 209.8 mV and on a falling ramp 191.4 mV, about 4 ns
of delay. In the amplitude loop, whose pump slews vtail at about 2.4 mV/ns, that delay became a limit
cycle. In the phases bench's settling run at tt (reworked ring, band and vctrl nearest 5 GHz) vtail
swung between 0.416 and 0.434 V and the amplitude between 190 and 218 mV for 142 ns without
settling, against the 2 mV pp chatter budget. With df/dvtail near 1.8 GHz/V that is frequency
modulation of about 16 MHz peak at some tens of MHz, several ps of edge wander that the loop cannot
follow.

Where the delay was
-------------------

A study deck drove the same blocks on the same 2.4 mV/ns ramps through the ring's 450 ohm loads and
timed each stage's differential signal through one fixed level on the way up and on the way down.
Half the difference of the two times, less the turn of the ramp, is the delay up to that stage. The
estimate that put most of the delay at the target pair's drains was only partly right.

.. list-table:: Delay up to each stage at tt, first threshold-flat form
   :header-rows: 1

   * - stage
     - delay (ns)
     - cause
   * - detector node
     - 1.01
     - 0.07 of it with the pair's gates fed from an ideal copy of the node, so the sram gate loads it
   * - target pair drains
     - 1.96
     - drain junctions on 1.5 kohm
   * - second stage
     - 2.27
     -
   * - third stage (z3)
     - 3.52
     - 5 uA slewing the 200-fin 40 nm pmos gate of the fourth stage
   * - decision
     - 3.83
     -

A cascode on the pair's drains was not used, because at ss the pair already has only 0.13 V
between source and drain.

Changes
-------

The third and fourth stages run at 40 uA on 20 nm pmos (24-fin mirror, 48-fin fourth stage), which
took 1.0 ns off. The target pair was halved to 12150 and 4000 fins at the same tail current, which
halves its load on the detector's node and on its own drains. Its density doubles, which moved the
threshold by about 1%, and the sram device was later trimmed to 11950 fins to centre it again. The
followers run at twice their former density, with their replica at the same density (six 1000-fin
devices on 5 kohm), so the detector's law is kept.

Three forms were recorded with the amp_threshold bench (2.5 mV/ns ramps through 450 ohm, schematic
with junction areas). Delay is half the split of the rising and falling flips over the slope.

.. list-table:: Recorded forms
   :header-rows: 1

   * - form
     - threshold tt, ss, ff (mV)
     - delay tt, ss, ff (ns)
     - sigma at tt (%)
     - load a phase (fF)
   * - 500-fin followers, 12150-fin pair, fast third stage (commit f13410e)
     - 200.0, 197.5, 199.1
     - 1.32, 1.50, 1.10
     - 0.61
     - 11.2
   * - as above with the second and third pairs at 1000 and 100 fins (commit 2d01ffa)
     - 200.0, 197.5, 199.2
     - 1.08, 1.24, 0.89
     - 0.63
     - 11.2
   * - 290-fin followers on 17.2 kohm, second and third pairs back at 2000 and 200 fins (commit 31f24b4)
     - 199.6, 197.3, 198.9
     - 1.47, 1.68, 1.21
     - 0.69
     - 6.5

The committed bench ramps at 3 mV/ns, and reads the third form at 199.6, 197.3 and 198.9 mV with
1.45, 1.67 and 1.19 ns of delay, so the delay does not depend on the slope.

The second form is the fastest, but its followers load each ring output with 11 fF and pull the top
of band 15 below 6.6 GHz (note: Detector followers slow the ring). The third form is in the blocks.
Its delay stays above 1 ns at every corner. At ss it is spread over the stages: 0.57 ns at the
detector node, 0.51 ns at the pair drains, 0.24 ns at the second stage, 0.29 ns at the third and
0.05 ns at the fourth stage and inverter. Each further cut costs threshold sigma, which is now 0.69%
against its 0.7% budget, or supply current. Lowering the pair's loads to 1 kohm gained 0.14 ns at
ss in the second form but raised the sigma to 0.74%, because the later stages' offsets divide by a
smaller gain. A faster detector node needs the followers and their replica at a higher density,
about 110 uA more at twice the density.

The amplitude pump must therefore be slewed for a delay of 1.7 ns (ss). For the 2 mV pp ripple
budget, twice the delay times the hold slew, that is at most 0.59 mV/ns. A short closed-loop study
deck at tt (band 15, vctrl 0.45 V, 80 ns, the present pump at about 2.5 mV/ns) still chattered with
8.1 mV pp on vtail over its last 10 ns with the second form and 9.0 mV pp with the third, as that
product predicts.
