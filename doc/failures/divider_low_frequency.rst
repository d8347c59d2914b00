Divider set to 8 divided by 8 and 7 at low input frequency
==========================================================

Set to N = 8 and driven through 100 ohm with 20 ps edges, the divider alternated output periods of 8
and 7 input cycles at 2.0 and 2.5 GHz at tt and at 2.5 GHz at ss and ff, and counted right from
3 GHz up at tt, so the loop at N = 8 locked the ring to 7.5 times the reference (review finding DR43). The divider bench had driven
every ratio at 5 GHz only.

The fault was charge sharing in the prescaler's toggle stage. Its swallow stack had mod next to the
dynamic node n1q and the static p input at the ground end. While p was low, the node between them
(xq3) kept about 0.57 V from an earlier cycle. On the clk edge where out fell and mod rose, xq3 shared
that charge into n1q, which rose from 0 to 0.25 V. During the clk high phase n2q then discharged
through the partly open evaluate device from 0.70 to 0.30 V in 200 ps, which pulled out up to
0.45 V. Cell1 counted that as an edge, so one input cycle was lost in every other output period. At
3 GHz and above the high phase ended before n2q fell far enough. The node waveforms come from decks
n8.sp and n8x.sp in /work/runs/s29/divider/debug (schematic, tt, 2.5 GHz).

The swallow stack now has p next to n1q and mod at the ground end, as the div_cell already had. While
p is low, xq3 is cut off from n1q. The clocked devices are unchanged, so the clk input capacitance
and the ring's load stay as they were.

The divider bench now runs every ratio at its own frequency, at 1.2 GHz and at 1.1 times the top
band at each corner, and each of its runs starts at its lowest ratio. Before the fix it read seven
wrong periods at tt, one of 5 cycles at N = 8 and 2.5 GHz and six of N - 1 cycles for the even ratios
at 1.2 GHz. A first form of the bench that ran N = 16 before N = 8 at the own frequencies missed the
fault there, because the charge left on xq3 depends on the ratios run before. After the fix it reads
none at tt, ss and ff. Runs: /work/runs/s29/divider/unmended2_tt before the fix and final_tt,
final_ss and final_ff after it (signoff sim, schematic).
