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

Lowering the detector's two source resistors fourfold and eightfold (so the followers run at four
and eight times the current) narrowed the split only from 18.4 to 15 and 14.4 mV, so the detector's
source node is not the main delay. By estimate, most of it sits at the target pair: the junctions of
its large drains, about 1 pF, on the 1.5 kohm loads. This was not simulated stage by stage.

The blocks went back to the first detector and comparator, which settle with about 1 mV pp of
ripple at tt but flip near 226 mV at ss and 158 mV at ff with the reworked ring (note: Amplitude
target off over corners and under mismatch). The slow design is kept in the project's history
(merge commit d56ccbb). Its next form needs the target pair's drains isolated from the loads (a
cascode) or smaller loads with more gain behind them, and a chatter run of the closed amplitude loop
before it is merged again.
