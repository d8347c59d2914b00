Phases seeds at ss and ff still pumping when their parts run out
================================================================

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
(the cause was not traced). That form is not in the bench.

In the present form a seed runs at most three parts (10, 8 and 8 ns). A part has settled once vtail
is still over the halves of its last 4 ns window, and one that has not settled when its parts run
out is read over its last window and counted, named unsettled. At ss seven of the 20 seeds were
still pumping after 26 ns (signoff sim run /work/runs/s25/phases/ss3, schematic): seeds 7, 9 and 10
read 197.5 to 200.3 mV, within 1.5% of the target, with vtail moving 0.6 to 1.1 mV between the last
two windows, and seeds 4, 12, 14 and 15 read 194.1 to 194.8 mV at 0.616 to 0.640 V (the tail
headroom, failure note: Phases seeds at ss short of amplitude near the nominal vtail). The largest
error of an unsettled seed there was 3.26%, and amp_err_pct, which counts every seed, read 3.78%.
At tt two seeds (3 and 10) were still pumping, at 206.4 and 209.1 mV (run
/work/runs/s25/phases/tt3).
At ff seeds 3, 6 and 11 were still pumping, at 206.7, 209.0 and 199.8 mV, with vtail moving 0.4 to
0.8 mV between the last two windows (run /work/runs/s25/phases/ff3).
