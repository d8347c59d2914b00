Ten-cycle run at ss started out of lock
=======================================

The first form of the two-run form's transistor half ran one open-loop run of the whole deck at the
preset (`ten_trim`), trimmed vctrl by the local gain and placed the reference on that run's first
divider edge after 30 ns, scaled to the trimmed frequency from the divider's enable at 0.5 ns, to
save a second open-loop run. In signoff sim run /work/runs/s25/tworun/ss of commit e397a2f
(schematic) the trim read the whole deck 394 MHz fast at the preset's 0.3963 V and took vctrl to
0.3241 V, and the ten-cycle run's feedback edges then came 669 to 671 ps after the reference before
the step. The count read 16 in all ten feedback periods. correction_sign read +1 with
correction_mv -26.1, which is the loop pulling in a late feedback rather than its answer to the step.

Cause: the deck starts by uic with the filter's control nodes at 0 V, so vctrl fell from its initial
condition to about 0.20 V in the first nanosecond and was still 13 mV short of it at 30 ns, rising by
about 0.2 mV/ns. The frequency over the first 30 ns is therefore not the settled frequency scaled by
one ratio, and the scaled edge missed by 0.66 ns of the 2.39 ns shift that it predicted.

Fix: a second open-loop run at the trimmed vctrl (`ten_align`, 35 ns) places the reference on its
own divider edges, as the tt deck's align run does, and a ten-cycle run whose edges before the step
lie more than 25 ps from the reference is refused with a named failure before any correction is
judged. At ff this form (study run /work/runs/s25/tworun/ten_ff, the bench's ten-cycle function of
commit 6c8b4ba with the presets of signoff sim run /work/runs/s25/tworun/ff) started with edges
-15.8, -5.5 and -0.8 ps from the reference. At ss (signoff sim run /work/runs/s25/tworun/ss2 of
commit 6c8b4ba) the edges before the step read -15.7, +49.6 and +93.0 ps and the run was refused.
The one linear trim over 394 MHz left the deck about 2% slow at the trimmed vctrl, which vctrl's
slow recovery from its sag also moves, so the start at ss is still open. A second trim at the
trimmed vctrl, or the start that holds vctrl at its preset (review DR37), would be the next step.

The ten-cycle run now starts as the failure note Loop deck started out of lock describes: vctrl
clamped until just before the pump's enable, an open-loop run that trims vctrl, and an align run
that is the closed-loop deck's own start, with the reference placed at the settling run's settled
error. A start is judged against 2 mV of vctrl and 5 ps of edge error (DR37) in place of the 25 ps.
