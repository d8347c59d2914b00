Phases seeds at ss and ff still pumping after five parts
========================================================

With each seed started from the nominal part's settled state with the landing timer emptied, and
a part that ended still pumping handed a vtail aimed at the nominal part's amplitude, seeds at ss
and ff were still moving when their five parts ran out (signoff sim runs /work/runs/s24/phases/r4_ss
and r4_ff, schematic, stopped by hand during seed 11). At ss seed 7 read 198.6 mV and seed 10
201.1 mV, within 1% of the target, while their pumps still raised vtail 0.87 and 0.63 mV in 4 ns at
the landing slew. At ff seed 3 read 208.7 mV and still moved vtail 0.093 mV between its last two
windows in its fourth and fifth parts, the trickle in part of the time at the band's edge.

Cause: a seed's band lies off the nominal part's, by the detector's and comparator's own offsets
(seed 10's above 201 mV against the nominal 198.0 mV), so a vtail aimed at the nominal amplitude left these seeds short of
their band, and the next step pointed back the other way, so none was taken. Near 0.55 V at ss the
amplitude rises only about 0.07% a millivolt of vtail, so 1% takes about 14 mV, which the landing
slew of 0.21 mV/ns covers in about 70 ns.

Not fixed. A form that stepped vtail the pump's way (at least 1 mV, doubled for each part that went
the same way) and bisected once two ends bracketed the band was tried (signoff sim runs
/work/runs/s24/phases/r5_ss and r5_ff, schematic, stopped by hand after 3 seeds). At ff the 1 mV
step carried seed 0 past its band and back, its pump turning from down to up to down in three parts
(the cause was not traced). That form is not in the bench. A seed that has not settled stays a named failure in phases.csv.
