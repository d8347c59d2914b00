Loop at ss and ff not settled 400 ns after the step
===================================================

The two-run form's settling run holds the transistor bias, pfd, pump and loop filter, with the
oscillator and divider stood in from the preset's quadratic at that corner. In signoff sim runs of
loop_phase (schematic) it read lock_err_ps 14.7 ps at ss (run /work/runs/s25/tworun/ss2 of commit
6c8b4ba, pump code 4, local gain 5.47 GHz/V) and 21.9 ps at ff (run /work/runs/s25/tworun/ff of
commit 9b60db3, pump code 1, 8.34 GHz/V, retaken at 1.25 ps), both over the 10 ps of lock_corners.

At ss the error crossed zero after the step, peaked at +30.1 ps about 140 ns after it and then fell
with a time constant of about 250 ns, to 12.4 ps at the end of the run, so the run ends on the
tail. With the nominal 12 uA of code 4, the fitted gain and the filter at ss (rscale and cscale
1.2), the loop would be damped near 1.2 with a slow time constant near 130 ns, so the loop at ss is
slower and less damped than its nominal values give. At ff the error peaked at +13.8 ps about 160 ns
after the step and then swung negative, to -21.9 ps at the end and still falling, while it sat at
-15.7 ps before the step. A fit of one exponential through three points of the tail at each corner
(an estimate, not a figure of the bench) aims near 0 ps at ss and near -40 ps at ff, which would
point to a static phase offset at ff, such as the pump's mismatch or leakage at code 1.

Cause at ss: the presets. The band runs stopped at 14 ns, and at ss a held run is still inside the
uic start's disturbance of the ring then: in band 13 at vctrl 0.35 V and vtail 0.5424 V it read 4.75
GHz and 224 mV until 16 ns and 5.21 GHz and 198.6 mV only after 34 ns (scratch runs, schematic). The
fitted quadratic, the local gain and with them the pump code were therefore those of a ring about 9%
slow, and the stand-in oscillator with them. At ff the 14 ns reading was 1.7% below the settled one.

Fix at ss: the band runs at ss and ff stop at 40 ns. With it (signoff sim run /work/runs/s25/loop/ss,
schematic) the preset moved from vctrl 0.396 to 0.321 V and from 5.47 to 5.99 GHz/V, and the settling
run read lock_err_ps 1.45. At ff (run /work/runs/s25/loop/ff) the preset moved only from 0.396 to
0.385 V and from 8.34 to 8.03 GHz/V, the settling run went through at 2.5 ps, and it read 21.7 ps:
the ff tail is not the presets. The pump's current and offset at each corner's own code and vctrl are
not yet measured (review DR30), and ff stays in pending (lock_corners).
