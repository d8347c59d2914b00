Phases nominal part trimmed to 5 GHz at ss
==========================================

The nominal part settles at its own band, a few mV of vtail from the vtail at which the held runs
placed 5 GHz, and at tt and ff it settled 0.9% above 5 GHz. It now goes on from its settled state at
a vctrl trimmed by the held runs' gain. With a trim made whenever the part was more than 0.2% off, at
ss the part (5.014 GHz, vtail 0.5346 V) went on at a vctrl 2.4 mV lower, its amplitude fell just
under the band, and the pump raised vtail 3.3 mV over five more parts, so it settled at 5.039 GHz,
further off than before, after 30 ns more (signoff sim run /work/runs/s29/phases/v5_ss, schematic).
At tt and ff one 6 ns part settled the trim, at 5.001 and 4.998 GHz (runs v4_tt and v3_ff).

Cause: at ss the nominal part sat at the bottom edge of its band, where a small fall of amplitude
starts the pump, and near 0.54 V the amplitude rises only about 0.2% a millivolt of vtail.

Fix: no trim under 0.5% is made. At ss the part is then read at 5.014 GHz, where a spacing in
degrees is 0.3% larger than at 5 GHz.
