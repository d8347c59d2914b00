Slow varactor bias after a start
================================

The varactor slices' gates are fed from the tap divider through 20 kohm and coupled to the outputs
by 170 fF. The divider was 140 kohm from vdd to vss. From a uic start every tap and gate begins at
0 V and the outputs' first rise kicks the gates through the couplings, so the gates settled over
about 100 ns, and the ring's frequency with them. In band 14 at vctrl 0.345 V at tt, with vtail
settled by the amplitude loop at 0.407 V and the common mode held within 1 mV, the frequency fell
from 5.05 GHz (20 to 26 ns) to 4.70 GHz (92 to 98 ns). The loop bench's preset runs are read 28 to
36 ns into the run and its trim from 32 ns on, and the vco bench reads its staircases from 30 ns
on, so their frequencies carried part of this drift.

Starting the taps and gates at their divider voltages was not enough. The frequency then rose from
4.50 to 4.64 GHz over 80 ns with a time constant near 27 ns, because the swing shifts each gate's
mean through the varactor's curvature and the shift settles through the feed and the divider.

Fix: the divider is four times lower (35 kohm) and each feed 10 kohm. In the same run the frequency
is 4.982 GHz from 32 to 38 ns and 4.999 GHz from 74 to 80 ns, and vtail settles at 0.420 V instead
of 0.407 V, because the feeds load the ring a little more. A 5 kohm feed settled as fast but cut the
amplitude at a given vtail by a fifth and raised the settled vtail to 0.450 V, too close to the
headroom limit at ss. The benches also start the taps, gates, outputs and lift gates near their
settled values. These runs were study decks with the vco parent, bias and six loaded buffers,
gear with a 2.5 ps largest step (schematic).
