vco bench at ff rerun at a fifth of its step
============================================

In the clean-clone CI run of commit 500ae35 the vco bench took 6264 CPU seconds at ff against 2164
at tt and 2180 at ss, although the ring runs at about the same frequencies at ff as at tt, so the
bench's step rule gives about the same steps there.

At ff the operating point of every run that starts from one fails with the first two methods (gmin
stepping about 12 s, then gmin stepping without the operating-point iteration about 4 s) and
converges only through the 10 Gohm shunt. From that point the transient with the 5 ps cap stops
within its first 60 ps: the band 0 staircase stopped at 48 ps on vtail, the start from vdd at 58 ps
on the bias cell's enable node. The bench then reran the whole run at a fifth of its step, 1 ps, at
about five times the cost over its whole length, and every band whose step meets the cap (band 0 to
about band 8 at ff) took that path. The same band 0 staircase ran through at 4 ps and at 2.5 ps from
the same operating point (scratch runs at the ff corner header, 3 ns each, 7.7 and 11.0 CPU s).

Two changes cut it by the start alone, with the corner, the loads and the step rule unchanged. Every
run after the two end bands' headroom runs starts at the first operating-point method that both of
those needed, so the two failing methods are no longer tried on each of about 40 runs. A run that
stops is run again at four fifths of its step, which is finer than the rule asks, and only if that
stops too at a fifth.

At ff (signoff sim, run /work/runs/vcobench/vco3_ff, schematic) the start from vdd then ran at 4 ps
in 356 CPU s against 331 s for the same start at tt at 5 ps, and the sixteen staircases took 57 to
88 CPU s each against 43 to 69 s at tt. Band 9's staircase lost its operating point with the shunt
and with the last method, which no run had met before, so the bench stopped there. A run now tries
every method, starting from the corner's first and going on to the earlier ones, which has not been
run yet.
