Phases seeds read before their buffers and amplitude have settled
=================================================================

Each seed now runs held for 5 ns at the nominal vtail and then free in parts of 6 ns, read over the
last 2 ns of its last part. Parts of 5 ns, read 1 ns earlier, were tried on the recorded waveforms
of signoff sim runs /work/runs/s29/phases/v1_tt and v2_ss (schematic). At tt spacing_rms_deg moved
from 4.698 to 4.670 and amp_err_pct from 5.343 to 5.337, but at ss amp_err_pct moved from 3.82 to
2.99%, because seeds whose ring had just been given their offsets were still losing amplitude as
the output common mode settled (seed 4 at ss fell from 189.6 to 185.3 mV over the last 3 ns of its
held run). That is more than a tenth of the row's margin, so the parts stay 6 ns long.

At ff the buffer outputs' spacings are still moving when a seed is read, although its ring's own
spacings and vtail are still. In signoff sim run /work/runs/s29/phases/v3_ff (schematic) the rms
error of seed 19 rose from 3.9 to 12.4 degrees over its held run and first part, and that of seed
10 from 11.1 to 21.5 degrees over its three runs. A seed is now read about 10 ns after it starts,
against about 8 ns before, and spacing_rms_deg at ff reads 7.47 against 6.88 in the earlier form
(signoff sim run /work/runs/s25/phases/ff3). The slow node in the buffers at -40 C is not traced,
so the figure at ff still depends on when it is read. The buffers are to be replaced by the
low-offset form (phase_spacing), whose settling must be checked the same way.
