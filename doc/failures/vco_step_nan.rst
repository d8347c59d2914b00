Newton iterate NaN at large steps in the vco deck
=================================================

The vco bench was to take 50 points a cycle in every run, which in band 0 at tt (about 1.8 GHz) is an
11 ps largest step. Study decks of the band 0 deck at tt (gear, 0.2 ps first step) ended with "timestep
too small" at every largest step from 7 to 11 ps, at times between 21 ps and 16 ns, and `set ngdebug`
reported the bias cell's static enable node as NaN. As on the loop deck, a NaN iterate is never
recovered and the named node is only the first free one. The same deck ran through 30 ns at 5 and
6 ps.

The deck ran through at 10 ps without the lane inverters or without the phase buffers, so the NaN
comes from the kit inverters' outputs, which carry only the cell's own 0.1 fF and swing rail to rail
within a few ps. The first nanosecond at 10 ps also ran through with trapezoidal integration, which
stopped on the same node at ff before and is not used. KLU, a 1e-10 S gmin and a 1e12 ohm shunt on
every node did not help. A 2 fF
load on each lane output cured 10 and 11 ps over 20 ns but not 8 ps over 30 ns, so the loads are
left as they are.

The step is now capped at 5 ps at 50 points a cycle, and the cap scales with the points a cycle, so
the step check's half run still halves every step. Every band whose period is longer than 250 ps
therefore runs at 5 ps, more than 50 points a cycle.
