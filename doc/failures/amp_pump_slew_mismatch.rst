Amplitude pump hold slews spread with mismatch
==============================================

With mismatch on every device, the phases bench at ff (signoff sim, run /work/runs/s21/phases-ff,
schematic) settled 18 of its 20 seeds, but seeds 1 and 12 were still slewing after the five parts
of 70 ns: in seed 1 the comparator held 'above' through all five parts while vtail fell from 0.403
to 0.398 V, about 0.07 mV/ns, near a quarter of the nominal pump's 0.33 mV/ns down slew at ff.

A study of the amplitude pump alone (the pump bench's hold deck, 20 seeds of delvtrand at 15 mV
for one fin over the square root of the fin count on the pump's devices only, corner headers of
signoff sim, scratch run /work/scratch/s21/pmis on this machine, schematic) reads the hold slews at vtail = 0.45 V:

=====  =====================  =====================  ====================================
corner up (mV/ns), sigma      down (mV/ns), sigma    worst up/down ratio of a seed, nominal
=====  =====================  =====================  ====================================
tt     0.263, 21.2%           0.244, 22.1%           2.15, 1.21
ff     0.338, 27.3%           0.303, 29.2%           2.78, 1.19
=====  =====================  =====================  ====================================

Cause: each hold current is copied three times, and two of the copies mismatch badly. The 1-fin,
40 nm copies of the bias diodes (Ncopyn, Ncopyp) carry a 15 mV threshold sigma in moderate
inversion, about 20% of current each, and the 16-fin references and 32-fin sources, kept in weak
inversion for headroom near vdd, add about 12%. The slew ratio of 1.2 that the plan sets holds for
the nominal pump only, and the slow direction of a bad seed lets vtail creep for longer than any
settling run the benches give it.

A first attempt in the same study, not in the blocks: copies of four fins at 160 nm (the same
drawn ratio, half the sigma), and references of 64 fins and sources of 128. The spread fell
to 12.4% up and 12.6% down at tt and 16.1% and 16.6% at ff, with the worst seed's ratio at 1.73 and
1.97, but the nominal hold slews rose by about 30% (0.34 and 0.31 mV/ns at tt), which the chatter
spur does not allow, and the fourfold source gates slow the hold switching. The bench's mismatch
scales with the fin count alone, so the copies' longer channel gains nothing by itself. A second study form at tt with copies of 16 fins at
640 nm and the same references and sources read 8.3% up and 10.5% down, the worst seed's ratio at
1.56, again with the nominal slews about 30% high (0.35 and 0.34 mV/ns); with references of 32
fins and sources of 64 it read 9.4% and 13.2%.

Fix, not yet made: copies of 16 or more fins at the nominal current, references and sources of
four times the fins with the hold slew restored, for about 7% a direction, with the pump's figures
retaken at every corner (pending as amp-pump-mismatch).
