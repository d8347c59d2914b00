Divider decks stopped at 1.2 GHz with a NaN iterate
====================================================

The divider decks at 1.2 GHz (a 16.7 ps largest step at 50 points a cycle) ended with "timestep too
small" at times between a few ns and 150 ns, 20 to 100 ps after a clk rising edge, with trap and with
gear, with KLU, and without the INVx1 load. A 10 ps step also stopped. A 5 ps step ran at tt and ss
(signoff sim runs /work/runs/s29/divider/unmended_tt and mend_ss) but stopped at ff at 67 ns, where
the prescaler's modulus and fb switch, and it cost about 100 CPU s for the 1.2 GHz run alone.

Cause, as far as the cure shows it: the default charge tolerance (chgtol, 1e-14 C) is about a hundred
times the charge on a divider node, so the truncation error check did not shorten a step across a
switching edge, and the Newton iterate of such a long step turned NaN. A larger gmin, an rshunt,
smaller vntol and abstol and a larger itl4 did not help. With chgtol = 1e-17 C the 1.2 GHz runs went through at 16.7 ps at tt and ff in about 65 CPU s,
while 1e-16 C still stopped at ff.

Fix: every divider deck sets chgtol = 1e-17 at 50 points a cycle. A run that still stops so is
retaken once at half its step as NAME_fine, and each run holds three ratios, so that a retake is
short. No run of final_tt, final_ss or final_ff needed a retake. Study decks are in
/work/runs/s29/divider/debug (schematic).
