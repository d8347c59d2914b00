Phases seeds read while their bias lines settle
===============================================

The slow node behind the buffer spacings that still moved when a seed was read at ff (failure note:
Phases seeds read before their buffers and amplitude have settled) is the bias line vbn. Each seed
started from the nominal part's settled state, so its vbn and vbp began at the nominal bias cell's
levels, while the seed's own bias cell, whose 2-fin diodes carry about 11 mV of threshold sigma,
holds them elsewhere. At ff seed 10's bias cell alone settles at vbn = 0.294 V against the nominal
0.358 V, and seed 19's at 0.287 V. In a held run of seed 10 from the nominal state, vbn fell from
0.342 to 0.296 V over 12 ns, still moving, and the buffers' tail gates followed it, so the seed's rms
spacing error rose from 6.1 to 21.9 degrees over 20 ns (scratch runs
/work/runs/s30/phases/scratch/ff_trace10 and ff_long_seed10, schematic).

A second slow node sets the amplitude at ss. The common-mode lift, on its 200 fF, settles with a time
constant of about 3 ns there (1.4 ns at tt) after a seed's offsets or a step of vtail, so seed 4's
amplitude at the nominal vtail read 185.3 mV after 5 ns and 181.2 mV after 20 ns (scratch run
/work/runs/s30/phases/scratch/ss_long_seed4). The bench aimed each seed's vtail from the amplitude of
its 5 ns held run, which at ss put the aim tens of mV of vtail off, because the amplitude there rises
only about 0.15 mV a millivolt of vtail.

Fix: each seed starts with vbn and vbp at its own bias cell's levels, from a 60 ns run of that cell
alone (the lines carry only gates). With them preset, seed 10 at ff read 20.2 degrees after 1 ns and
22.0 degrees from 10 ns on (scratch run /work/runs/s30/phases/scratch/ffb_seed10). The aim and the
first check take the amplitude and the lift at the levels that three equal windows of the probe
approach (Aitken's extrapolation), and each check starts with the lift at that level, moved by the
lift's slope with vtail from the two slope runs. The ff spacings are then read settled, about two
degrees higher for the seeds whose bias moved most than in the former reading at 9 to 11 ns.
