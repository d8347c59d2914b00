Phase buffer duty skew with the larger pair
===========================================

Moving the phase buffer to a 112-fin pair on a 48-fin mirror (the first step of the offset fix,
see buffer_offset.rst) left the output's 6:4-fin inverter as it was, and the duty cycle at 5 GHz
rose from 52.2% to 54.5% at tt and 55.2% at ss, at the edge of the 50 +- 5% row. At 1.8 GHz it stayed
near 51%, so it was a fixed skew of about 9 ps between the rising and falling output edges rather
than an offset: the larger pair and mirror load the diode node, and the mirror's half of the
signal arrives later on one edge than on the other.

Ideal bypass capacitors across the mirror's source resistors (40 fF) took the 5 GHz duty back to
52.3% at tt and 50.2% at ss, but the diode's large-signal current through a bypassed source rectifies
the swing, so the offset came to depend on frequency and common mode: at ss the duty read 44.9% at
1.8 GHz and 42.2% at 0.60 V of common mode. They were not kept.

The output inverter became 6:6 fins, which speeds the output's fall against its rise, and the
mirror's source resistors 10 kohm, which also brought the nominal offset at ss from 2.8 to 1.0-1.5
mV: the duty at 5 GHz read 52.8, 53.3 and 51.7% at tt, ss and ff. A 4:4 output overshot the other
way (49.0% at ss, 46.3% at 6.6 GHz). The buffer that was kept (buffer_edge_delay.rst) runs at 80 uA
with a 6 kohm feedback resistor and a 12:12 output, and its duty at 5 GHz is 51.5, 51.4 and 52.1%
at tt, ss and ff, within 50.7 to 52.8% at 1.8 and 6.6 GHz and 60 mV either side of the ring's
common mode.
