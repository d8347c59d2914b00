Whole loop started 7 MHz slow
=============================

`make lock` at tt (signoff sim run /work/runs/s29/loop/lock_tt, schematic, N = 16, band 14, pump
code 2) ran the whole transistor loop from a start in lock through 400 ns after the 100 ps step. It
read lock_err_ps 7.02, power_mw 2.94 and preset_dev_mv -0.46, and was refused with pre_step_err_ps
+6.20 against a settled error of -6.39 ps. The three edges before the step read -6.28, -2.57 and
-0.19 ps, so the feedback fell later by about 3 ps a cycle.

Cause: the trim. The 80 ns open-loop run with the amplitude loop running read the whole deck 77.9 MHz
fast at the preset's 0.3692 V, and vctrl was moved by the band runs' local gain (7.57 GHz/V) to
0.3589 V. The align run there read the deck 7.25 MHz slow (divided periods 3205.8 and 3203.5 ps over
its last 10 ns), so the whole deck's gain over that span is about 10% above the band runs' figure.
The ten-cycle decks, whose trim is about half as large, started within 3.2 ps at tt.

Fix, not yet made: trim a second time from the align run's period with the gain that the two
open-loop runs give, and run the align again at that vctrl, about 30 ns more of the whole deck.
