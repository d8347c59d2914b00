# konringlock

konringlock is a 2.5 to 5.0 GHz integer-N clock PLL for the receive side of a multi-lane serial link,
designed on the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 312.5 MHz reference by 8 to 16
and drives six CMOS phases, 60 degrees apart, into the lanes' clock trees. The oscillator is a
three-stage differential source-coupled ring with a 4-bit band-switched capacitor bank and
sliding-mode amplitude control: six weak-inversion followers on one source node read the stage
outputs, a target pair of an sram and an rvt device weighs that node against replica followers at the
common mode, a comparator makes two decisions rail to rail, one at each edge of a narrow band about
the target, and a small pump on a hold capacitor sets the ring's tail. It pumps only while both
decisions agree that the amplitude is outside the band and holds while it is inside. Every other
block is plain: a tri-state PFD, a cascoded pump, a second-order passive filter, a TSPC-first
divider, a bias cell and CML-to-CMOS phase buffers.

This release holds the whole loop as transistor-level schematics. The ring's output common mode is
held at 0.72 of vdd by a feedback amplifier on its lift sources, so the bank's MOS capacitors see
the same bias whatever tail current the amplitude loop sets. The loop bench presets vtail from a
settled run at its lock point. The amplitude target is flat over temperature and matched to a
threshold sigma of 0.7%. Once armed, the amplitude pump starts fast, lands inside the band at the
hold slew and then corrects by a trickle of a fifth of the hold current, and a wake from standby
restarts from the held vtail without a new start. The control
logic and the loop model follow in later releases.

```
ref ─► pfd ─up/dn─► charge_pump ─vcp─► loop_filter ─vctrl─┬─► vctrl_monitor ─► hi, lo
        ▲  └─ skew                 ▲ c[4:0]                ▼
        │                          │        vco: 3 ring_stage + band_driver + 3 cap_bank (b[3:0])
        │                          │             norm_detector ─► amp_reference (a[2:0]) ─► current_comparator
        │                          │             ─► amp_pump ─► vtail, cm ─► cm_feedback ─► lift
        │                          │                  │ o0..o5
        │                          │        6 cml2cmos ─► ph[5:0] to the lanes
        └─ fb ◄── divider (prescaler + 3 div_cell, r[4:0]) ◄── ph0
bias: vbn, vbp to the detector, comparator, pumps, buffers and monitor
```

## Results

The vco, phases, amp_threshold and loop_phase rows come from the clean-clone CI run of commit 500ae35 where they say so; the other rows are from the runs they name. All figures are from transistor-level schematics with ideal resistors and capacitors and 0.15 fF of
wire on every local net. None is from the model or an extracted layout. The run that made each figure
is named in the last column. `make check` runs the block benches (pfd, pump, divider, buffer) at every
corner through `signoff sim` and then `signoff run` on the whole configuration.

| figure | tt | ss | ff | limit or budget | run |
|---|---|---|---|---|---|
| lowest and highest frequency over all bands (GHz) | 1.61, 6.63 | 2.18, 7.79 | 1.41, 6.67 | at most 2.5, at least 5.0 | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| least overlap of adjacent bands (%) | 57.1 | 62.3 | 53.8 | at least 10 | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| amplitude error against 200 mV, every band point and the starts (%) | 4.00 | 7.01 | 4.69 | at most 8 | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| starts from vtail at 0 and at vdd: within 8% (ns), starts never within 8% | 168, 104, 0 | 270, 10, 0 | 118, 96, 0 | 300 from 0 | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| worst local gain ratio in a band over 0.27 to 0.43 V | 1.43 | 1.56 | 1.71 | 1.6 | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| local gain at the point nearest 5 GHz (GHz/V), band, vctrl (V) | 7.05, 14, 0.35 | 6.38, 13, 0.30 | 8.05, 14, 0.40 |  | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| df/dvtail there (GHz/V), its ratio to the local gain | 8.50, 1.21 | 6.12, 0.96 | 7.02, 0.87 | ratio 0.25 | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| least amplitude with vtail at vdd (mV), settled vtail below vdd (V) | 297, 0.275 | 242, 0.098 | 320, 0.335 | 216, 0.1 | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| vtail chatter (mV pp), its strongest tone (GHz), chatter spur (dBc) | 6.6e-5, 29.4 (the ring's own ripple), -167.0 | 2.2e-5, 31.6, -180.0 | 1.4e-4, 28.4, -161.4 | 2 mV pp, -50 dBc | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| vtail droop over 100 us, held and idle inside the band (mV) | 1.11, 1.11 | 2.93, 2.93 | 1.21, 1.21 | 2 at ss | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic), pump module |
| start hand-over: vtail's distance from its settled level (mV), settling after it (ns) | 0.0001, 0 | 0.0006, 0 | 0.001, 0 | half the band, 20 | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| one correction in lock: vtail's move (mV), the ring's step (MHz) | 0.137, 1.16 | no correction read | 0.142, 1.00 | 1.5 MHz | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| wake after 100 ns of standby with the held droop: vtail's largest move in 50 ns (mV), frequency error 50 ns after wake (MHz) | 0.38, -12.5 | 0.26, -18.0 | 0.14, -7.1 | 1 mV | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic) |
| amplitude band: centre (mV), half-width (%), worse delay of the two decisions (ns) | 199.8, 0.83, 1.72 | 197.6, 1.43, 2.01 | 199.0, 0.62, 1.41 | centre within 2% of 200 | amp_threshold, clean-clone CI run of 500ae35 |
| amplitude band over 20 seeds: sigma of the centre (%), least and greatest half-width (%) | 0.60, 0.58 to 1.04 | 0.66, 1.08 to 1.71 | 0.57, 0.40 to 0.81 | 0.7 | amp_threshold, clean-clone CI run of c1c33ee (no seed's band turned over) |
| amplitude pump trickle slew up, down (mV/ns), worst up/down ratio | 0.050, 0.051, 1.202 | 0.043, 0.041, 1.200 | 0.062, 0.065, 1.184 | ratio 1.2 | vco bench, signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff of the tree at commit c433e8f (schematic), pump module |
| amplitude pump start slew (mV/ns), blanking (ns), landing slew (mV/ns) and time (ns) | 2.53, 10.1, 0.30, 53.5 | 2.00, 14.8, 0.25, 79.2 | 3.25, 6.35, 0.37, 33.6 | | vco bench (pump module), signoff sim runs /work/runs/s23/vco4_tt, vco4_ss and vco4_ff |
| phases: seeds unsettled after three parts (of 20), rms spacing error at the buffers and at the ring (degrees) | 2, 4.65, 0.75 | 7, 4.98, 0.73 | 3, 6.88, 0.72 | 2.5 (spacing) | signoff sim runs /work/runs/s25/phases/tt3, ss3 and ff3 of commit 16ff8fb (schematic); see amplitude_seeds and phase_spacing in signoff/pending |
| phases: amplitude of the seeds (mV), amp_err_pct, CPU s | 198.6 to 210.4, 5.22, 1605 | 192.4 to 204.1, 3.78, 1950 | 199.8 to 210.7, 5.37, 1614 | 184 to 216 | runs tt3, ss3 and ff3, every seed counted |
| pfd least UP and DN pulse (ps) | 87.2 | 125.4 | 61.6 | about 90 at tt, 130 at ss | pfd bench, clean-clone CI run of 97b3a81 |
| pfd skew bit at 0, +-5, +-10 ps, and at +-30, +-80 ps | 0, 1 | 0, 1 | 0, 1 | clear in lock, set at 30 ps | pfd bench, clean-clone CI run of 97b3a81 |
| pump current at code 6, UP and DN (uA) | 16.11, 16.11 | 16.22, 16.40 | 16.29, 16.25 | 16 | pump bench, clean-clone CI run of 97b3a81 |
| pump mismatch over 0.25 to 0.45 V, codes 6 and 31 (%) | 0.62 | 1.64 | 0.62 | 3 at ss | pump bench, clean-clone CI run of 97b3a81 |
| pump static offset at zero phase error (ps) | 0.97 | 0.30 | 5.33 | 4 | pump bench, clean-clone CI run of 97b3a81 |
| pump tri-state leakage (nA) | 0.014 | 0.008 | 0.019 | 0.5 net at 125 C | pump bench, clean-clone CI run of 97b3a81 |
| divider: ratios 8 to 16 wrong, highest tested input (GHz) | 0, 10 | 0, 10 | 0, 10 | 0, 1.1 times the ring's top | divider bench, clean-clone CI run of 97b3a81 |
| divider power at 5 GHz, N = 16 (uW) | 9.1 | 8.2 | 10.6 | 400 | divider bench, clean-clone CI run of 97b3a81 |
| phase buffer duty at 5 GHz (%), delay (ps) | 52.3, 51.7 | 51.3, 68.8 | 52.4, 39.3 | 50 +- 5 | buffer bench, signoff sim runs /work/runs/s23/buf2_tt, _ss and _ff of commit c433e8f (schematic, at 0.72 of vdd through 450 ohm) |
| phase buffer power with its load (uW), input capacitance (fF) | 43.4, 0.69 | 37.5, 0.62 | 52.4, 0.73 | 500 | buffer bench, signoff sim runs /work/runs/s23/buf2_tt, _ss and _ff of commit c433e8f (schematic, at 0.72 of vdd through 450 ohm) |
| phase buffer input-referred offset over 20 seeds: sigma, nominal, worst (mV) | 5.61, 4.58, 16.3 | 5.98, 7.74, 20.7 | 5.43, 4.01, 15.6 | sigma 2.5 (DR26) | buffer bench, signoff sim runs /work/runs/s23/buf2_tt, _ss and _ff of commit c433e8f (schematic, at 0.72 of vdd through 450 ohm) |
| phase buffer rising-edge spread at 5 GHz over the same seeds: sigma (ps, degrees), worst (ps) | 1.62, 2.92, 4.53 | 2.02, 3.64, 5.29 | 1.33, 2.39, 3.81 | | buffer bench, signoff sim runs /work/runs/s23/buf2_tt, _ss and _ff of commit c433e8f (schematic, at 0.72 of vdd through 450 ohm) |
| bias current (uA), start from enable (ns) | 9.99, 10.9 | 9.20, 17.1 | 10.67, 5.8 | 10 | buffer bench, clean-clone CI run of 97b3a81 |
| supply power at 5 GHz, buffers included (mW) | 2.92 | | | 16 (power row) | loop_phase, clean-clone CI run of 1fd075b |
| lock_err_ps after a 100 ps reference step, N = 16 | 6.40 (met, 3.60 ps of margin) | 1.45 (two-run form, met) | 21.7 (two-run form, not met) | 10 (lock_typical at tt, lock_corners) | loop_phase, clean-clone CI run of 1fd075b; at ss and ff run settle |
| start in lock at tt: vctrl's largest departure from its preset (mV), largest edge error before the step less the settled error (ps), settled error (ps) | -177.8, 37.4, -6.20 | | | 2 mV, 5 ps (the plan's DR37 budget) | loop_phase, clean-clone CI run of 1fd075b |
| loop preset: band, vctrl after the trim (V), local gain (GHz/V), pump code (uA) | 14, 0.376, 7.52, 2 (7.9) | | | | loop_phase, clean-clone CI run of 1fd075b |

The lock figures come from loop_phase in the clean-clone CI run of commit 1fd075b (schematic). At tt
the preset put the loop in band 14, the whole deck ran 1.46 MHz fast at the preset's vctrl, and the
trim moved vctrl to 0.376 V. The largest error over the last 16 reference cycles after the step is
6.40 ps against the 10 ps of lock_typical. The deck still starts out of lock: vctrl falls 178 mV from
its preset in the first nanosecond, and the edges before the step differ from the settled error by
up to 37.4 ps (failure note: Loop deck started out of lock).

At ss and ff the figures come from the two-run form (schematic, transistor bias, pfd, pump and
filter around the oscillator and divider stood in at that corner). Its band runs stop at 40 ns
there, because a shorter held run reads inside the uic start's disturbance of the ring (at ss, 4.75
against 5.21 GHz settled). The settling run reads 1.45 ps at ss, and at ff its error swings negative
after its peak and reads 21.7 ps, still falling at the end (failure note: Loop at ss and ff not
settled 400 ns after the step). The ten-cycle transistor run started within 18.2 and 15.9 ps of its
settled error at ss and ff, counted 16 ring cycles in each of its ten feedback periods and corrected
with the right sign (correction_sign +1). The bench took 2741 CPU s at ss and 3088 at ff, over the
plan's 10 CPU minutes a corner. Neither settling figure has been checked at half the step.

`doc/tuning.png` shows the tuning curves of every band at five vctrl points at tt, ss and ff, and
`doc/phases_tt.png` each seed's six spacings at the buffer outputs at tt, drawn by `doc/plot.py`
from the tables of the vco and phases benches in the clean-clone CI run of commit 97b3a81
(schematic). `doc/lock_transient_tt.png` shows the feedback error after the step at tt from the
loop_phase table of the same run. `make plot-tuning`, `make plot-phases` and `make plot-lock` remake
them from fresh runs and need matplotlib.

## Blocks

Each leaf block is one subcircuit in `spice/`, with the reason for each size beside the device.
`vco.sp`, `divider.sp` and `konringlock.sp` only wire leaves together. Ideal resistors and capacitors
are written `{value*rscale}` and `{value*cscale}`, and every net a subcircuit creates carries `{cwire}`.
Every device carries junction areas and perimeters (asej, adej, psej, pdej), without which the kit's
cards give no junction capacitance. They follow from the fin count by the rule in `tools/junctions.py`,
which writes them: each contacted source or drain is nfin times the 27 nm fin pitch wide and 34 nm long
(the 54 nm contacted gate pitch less the 20 nm gate, from the ASAP7 design rules). The netlist test
checks every device against the rule.

| block | contents |
|---|---|
| ring_stage | 200-fin slvt pair on 450 ohm loads, 80-fin 40 nm tail, 132-fin 80 nm pmos lift sources whose gates cm_feedback sets, four 100 nm slvt varactor slices a side coupled by 170 fF and fed through 10 kohm from a 35 kohm divider, enable foot |
| cm_feedback | five-transistor amplifier on 20 uA that holds the detector's averaged common mode at 0.72 of vdd through the lift sources' gates, 200 fF on its output, lift off while disabled |
| band_driver | one buffered channel drive a band bit, shared by the three banks |
| cap_bank | 116, 232, 464 and 928 fins of 100 nm slvt gate capacitance a side, the varactor's own device, and 175 fins always inverted |
| norm_detector | six averaging resistors for the common mode, six 290-fin lvt followers in weak inversion on one 17.2 kohm source node, six 1000-fin replica followers at the common mode on 5 kohm |
| amp_reference | target pair of an 11950-fin sram device on the detector and a 4000-fin rvt device on the replica at 160 uA, code resistors of 41.25 ohm a step in either source with a switch across each |
| current_comparator | 1.5 kohm loads of the target pair, 2000-fin sram second stage on 3 kohm loads tapped at 2870 ohm, and two decisions, each a 200-fin sram third stage on a 96-fin pmos mirror at 40 uA, a fourth stage at the mirror's voltage and a rail-to-rail output: dectop compares one side's low end with the other's tap and flips above the pair's balance, decbottom the other way round and below it |
| amp_pump | up only while both decisions read below the band, down only while both read above it, idle otherwise with its 24-fin sram hold switch open and its inner node held at vtail by a follower; a start latch cleared while arm is low, set the first time after an RC blanking of about 10 ns that the decisions are neither both below nor both above; 18-fin start source and sink (about 2.5 mV/ns on 40 pF at tt) while armed, enabled and the latch clear; 32-fin 80 nm hold source and sink at 10 uA (0.25 mV/ns) from arm until an RC landing timer of about 50 ns at tt after the latch sets; 6-fin trickle at 1.9 uA (0.05 mV/ns) for corrections in lock; after a wake the pump idles for its blanking and no start runs |
| bias | beta-multiplier of 7.4 kohm with start-up, vbn and vbp at 10 uA |
| cml2cmos | 24-fin sram input pair on a 32-fin slvt mirror degenerated by 5 kohm, 4:2-fin feedback inverter on 20 kohm, gated output |
| phase_load | the divider's clock input, repeated on phases 1 to 5 |
| pfd | matched receivers, two kit DFFASRHQNx1 ended through SETN by a NAND-NAND of upb and dnb, skew sampler of two master-slave flip-flops whose window is kit INVx1 and NAND2 |
| charge_pump | code set once in a reference DAC, self-cascoded UP source and DN sink, current steering to a dump that a follower holds at vcp, 4 + 2 uA a code step |
| loop_filter | 8 kohm and 14 pF, 0.7 pF, RVT isolation switch with guard, preset to vdd/2 |
| vctrl_monitor | two comparators at 0.614 and 0.386 of vdd |
| prescaler | TSPC divide-by-2/3, retimed modulus output as fb, gated by en |
| div_cell | TSPC divide-by-2/3 with chain extension, asynchronous reset |

## Top-level ports of the transistor loop

Until the control logic exists, its outputs are the digital ports of `spice/konringlock.sp`.

| port | direction | function |
|---|---|---|
| ref | input | 312.5 MHz CMOS reference |
| ph0 to ph5 | output | six phases, ph k at k times 60 degrees |
| fb, skew, hi, lo | output | feedback clock, pfd skew bit, vctrl above 0.43 V, below 0.27 V |
| vctrl | output | control voltage, for observation |
| b0 to b3 | input | band code |
| c0 to c4 | input | pump code, 4 + 2 uA a step |
| r0 to r4 | input | divide ratio, 8 to 16 |
| a0 to a2 | input | amplitude target code, 4 is 200 mV differential peak |
| bias_en, osc_en, div_en, pump_en | input | block enables |
| arm | input | arms the amplitude pump's start mode while high and clears it while low; asserted by the cold sequence with osc_en and kept high through standby, so a wake restarts from the held vtail |
| preset, hold | input | vctrl to vdd/2, standby isolation |

## Benches

Every bench is `bench/run NAME`, run by `signoff` through `signoff/konringlock.toml` at tt
(0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20%) and ff (0.735 V, -40 °C, R and C -20%). Each
prints its own CPU seconds as `cpu_s`.

| bench | what it runs |
|---|---|
| vco | `bench/vco.sp` with bias and six loaded buffers: every band with vtail held at vdd (headroom), band 0 started from vtail at vdd and the band nearest 5 GHz from vtail at 0 (each settled only once the pump's start mode has handed over to the trickle, with the remainder at hand-over and the settling after it), every band as a staircase over vctrl 0.25 to 0.45 V in 0.05 V steps with the amplitude loop running, df/dvtail against the local gain at the point nearest 5 GHz, and 200 ns of the amplitude loop's chatter after the start from 0. The same run goes on with a correction case (a bench current drifts vtail across the band at twice the trickle until the pump first pumps down, then at a tenth of it, and the largest step in that slow part, drift taken out, is one correction) and a standby case (hold asserted and en low for 100 ns with the bias enabled, vtail moved by the held droop, then a wake). The amplitude pump alone (`bench/amp_pump.py`): trickle slews, landing slew and time, start slew, blanking, the latch stopping the start current, idle blanking after a wake, droop held and idle inside the band |
| amp_threshold | `bench/amp_threshold.sp`: the detector, target pair and comparator driven through 450 ohm by six-phase 5 GHz sinusoids whose amplitude ramps up and down, both decisions' flip points, the band's centre (threshold_mv) and half-width (deadband_pct), the worse delay, the silent ring at five common modes, the load on each output (`bench/amp_threshold_load.sp`), and at every corner over 20 seeds the sigma of the band's centre (threshold_sigma_pct) and the least and greatest half-width of the band (deadband_min_pct, negative for a band that a seed's offsets turn over) |
| phases | `bench/phases.sp`: the same oscillator and loads at the point nearest 5 GHz, nominal and over 20 fixed mismatch seeds (delvtrand of 15 mV over the root of the fin count on every device), six phase spacings at the buffer outputs and at the ring, and the ring's amplitude. The band search, the aim of vtail, the amplitude's slope with vtail and the ceiling run in a held copy of each netlist, in which a source holds vtail and the amplitude pump and comparator are left out but for the comparator's two load resistors (the first run 8 ns, the others 5 ns from a saved state, the ceiling 14 ns). The band comes from bands 0 and 15 at vmid and vtail 0.5 V and from its neighbours, vtail for the target amplitude by secant (at most three steps), and vctrl for 5 GHz from a quadratic through vmid and 50 mV either side. The nominal part starts with the pump's start mode armed at a vtail that puts its amplitude 3% under the target (by the slope of held runs 8 mV either side of the aim), so that its own loop must bring the ring up into the band, and when it settles more than 0.5% off 5 GHz it goes on from its state at a vctrl trimmed by the held runs' gain. Each seed first runs held for 5 ns at the nominal vtail from the nominal part's settled state, then runs free from that run's state, with the nominal part's pump and comparator and the landing timer emptied, at the vtail where the nominal slope puts the nominal amplitude (at most 50 mV away), for at most three parts of 6 ns. A part has settled once vtail's means over the two halves of its last 2 ns window agree within 0.02 mV and its amplitude over its last two windows within 3%, whether or not the landing timer has tripped, since inside the band the pump is idle. A seed whose part ends still pumping starts its next part with the landing timer emptied again and, where a step toward the nominal amplitude goes the pump's way and exceeds 2 mV, at a vtail aimed there by secant or by the nominal slope, at most 50 mV away. A seed that has not settled after its three parts is read over its last window, named on stderr and in `phases.csv` as unsettled and counted in amp_err_pct and in unsettled_seeds. A ring that the amplitude loop drives more than 10% from its target, or to silence, counts with that error (100% for a silent ring), and the spacing figures are then not printed. vtail_margin_min_v is vdd less the highest settled vtail of the nominal part and every seed, and ceiling_pct the least stage amplitude with vtail held at vdd in band and vctrl of the 5 GHz point, in per cent of the target. The first run starts from an operating point and, where that fails (at ff), as after power-up; a run from a saved state whose operating point fails starts again from that state with uic. The bench prints the count of runs (parts), simulated_ns, search_cpu_s, seeds_cpu_s and cpu_s |
| pfd | pfd with feedback offsets of 0, +-30 and +-80 ps: UP and DN widths and the skew bit |
| pump | pump output swept across the vctrl window at codes 6 and 31, tri-state and standby leakage, filter step |
| divider | every ratio from 8 to 16 at 5 GHz, highest input frequency, power, input capacitance |
| buffer | one phase buffer with the bias cell, driven at the ring's common mode (0.72 of vdd) through 450 ohm: duty cycle, delay, power, input capacitance, bias start, the input-referred offset of 20 seeded copies (delvtrand on every device of the buffer, vbn at the bias cell's level) from a 2 mV/ns ramp of the differential input, and the spread of the same copies' rising edges at 5 GHz |
| loop_phase | at tt the whole transistor loop at N = 16 and 5 GHz, preset in lock, after a 100 ps reference step; at ss and ff the two-run form (a settling run with the oscillator and divider stood in, and ten reference cycles of the whole transistor deck) |

The vco bench sets every run's largest step to a fiftieth of the period it expects
(`VCO_POINTS_PER_CYCLE`, 50 by default), within a 5 ps cap that scales with it, because at 7 ps
and more a Newton iterate turned NaN in band 0. Runs with vtail held by a source use
`bench/vco_held.sp`, whose copy of the vco leaves out the comparator and the amplitude pump, and
every other run uses `bench/vco.sp`. Two 2 ns runs of bands 0 and 15 at 0.45 V with vtail at vdd, from
an operating point, give the steps of the later runs (their periods taken as linear in the band
code) and the corner's first operating point method. The preset comes from band 0 at 0.35 V. A
held run with the comparator in the deck steps vtail down from vdd by 40 mV every 5 ns (8 ns for the
first level) and ends at the first level where the two decisions no longer both read above the
band. The level above it is held for 12 ns from that run's state, and from there a start, armed
with its blanking over and released after 4 ns, slews down into the amplitude loop's band and lands
as a start from vdd ends. It is checked every 4 ns and ends once the amplitude has stayed within 8%
of its target and vtail within 0.02 mV/ns for 8 ns (at most 160 ns), and its last vtail and saved
state preset every later run. A start that does not slew down at once, or does not settle, is named. Each band is read at 0.25, 0.35 and
0.45 V, every point a 3 ns run of its own from that state with the pump's start mode over and vtail
released after 0.5 ns, read over its last 2 ns, because after a step of vctrl the varactor gates
relax for about 7 ns (failure note: vco bench read before the ring settled). Two held runs of bands 0
and 15 at 0.45 V with the preset vtail give each band's step. The headroom is the lesser amplitude
of bands 0 and 15 at 0.45 V with vtail held at vdd, read 14 to 16 ns after a start from the preset's
state, and kvco_ratio the largest ratio of a band's two local gains. A run whose operating point is
lost, or whose transient stops at an edge, is run again with gmin stepping from the start, then with
a 10 Gohm shunt on every node, then with 100 gmin steps and 300 iterations, then with the shunt and a
first guess for each phase buffer's amplifier nodes, and a run that stopped with every method at
four fifths and then a fifth of its step. Later runs start at the last method and step that a run
needed, and operating_point_retries and fine_step_retries count the runs that needed them. unsettled_points counts the points whose vtail
moves more than 2.5 mV over their window, and points_over_drift_limit those that move faster than
0.25 mV/ns. Each run's step, length, points and analysis time go to `runs.csv` in the run folder.

`make amplitude-dynamics` runs the amplitude loop's dynamic cases outside CI, through
`bench/run vco dynamics` in a configuration that it writes under `build/` with the vco bench's
cells, at every corner in `CORNERS` (tt, ss and ff by default), and leaves each corner's run in
`build/amplitude-dynamics/CORNER`. It finds the same preset, then starts band 0 from vtail at vdd
and the band nearest 5 GHz at 0.35 V from vtail at 0. A start ends once the amplitude has stayed
within 8% of its target, and vtail within 0.02 mV/ns (a tenth of the slowest hold slew), for 20 ns,
checked every 10 ns, at most 480 ns, and once the pump's start mode has handed over, and start_ns
is the worse of the two starts. The start from vtail at 0 alone starts by uic, as after power-up,
from vbn, vbp, the ring's slow nodes and both sides of each pump latch, every other node at 0 V,
because its operating point failed at ff. It runs on for 200 ns once it has settled, and those
200 ns are the chatter window (chatter_band). The reader removes the window's least-squares line,
gives the ripple's peak to peak and its strongest tone, and refuses a window that drifts faster than
0.25 mV/ns (chatter_settled = 0, without chatter figures). A tone is accepted only above three bins
(15 MHz). Without one, chatter_tone is 0, chatter_mhz is left out, and the spur is bounded by the
whole ripple placed at 15 MHz. The correction and standby cases follow the chatter window in the
same run. The pulls hold vtail 10 mV either side of its value at the point nearest 5 GHz among the
band of that start and its two neighbours, for 16 ns from the preset's state, and the local gain
there comes from the same three-point reading as in the vco bench. The amplitude pump's figures
come from `bench/amp_pump.py`.

loop_phase finds its preset at its own corner. An 80 ns oscillator run, vtail held for its first
20 ns and the pump's start mode armed, gives a first vtail, which every band run then holds for its
14 ns, read over the last 8 ns.
Oscillator runs at vctrl 0.35 V bisect the band code, whose frequency rises with the code, and the
nearer of the two bands around 5 GHz is taken. Two more runs at 0.30 and 0.40 V give the local gain,
and a quadratic through the three points gives vctrl for 5 GHz. The pump code comes from
Icp = N wc^2 (Cz + Cp) / (Kvco sqrt(1 + Cz/Cp)) with a 5.4 MHz crossover. The oscillator runs read
about 1% fast against the whole deck, so an open-loop run of the whole deck trims vctrl by the local
gain. It runs at the lock band and vctrl with the pump's start mode armed again, its vtail is
released at 20 ns, and the divider's period is read over 20 periods from 40 ns on. Its vtail,
averaged over its last 10 ns, presets every later deck. The trim fails when vtail drifts more than
1 mV from 40 ns on or over those last 10 ns, or when fewer than 20 periods are found. A
second open-loop run finds the divider's first edge after 30 ns, the reference is placed on the
divider's edges, and the pump is enabled 1 ns before the first reference edge. vtail is held at its
preset for the first 20 ns of every deck while the rest settles. The reference (15 ps edges through
1 kohm and 10 fF of wire) steps 100 ps late after three cycles, and the run goes on for 400 ns.
lock_err_ps is the largest reference-to-feedback edge error over the last 16 reference cycles,
measured at the pfd's inputs.

At ss and ff the bench finds the same bias point, band, vctrl, local gain and pump code, and then
runs the two-run form in place of the whole deck. The settling run (`settle`) holds the transistor
bias, pfd, pump at the bench's code, loop filter and vctrl monitor. The oscillator and divider are
stood in by `oscillator_divided_behavioural` of `bench/behavioural.sp`, which integrates the
frequency of the preset's quadratic through the band runs at this corner and reads the divided
output from that phase with 15 ps edges. It adds no divider delay, because a fixed delay in the
feedback path moves no settled edge error. A short open-loop run (`settle_align`) places the
reference on its edges after 30 ns, and the settling run then takes the same reference source,
three cycles before the 100 ps step and 400 ns after it, from the preset vctrl. lock_err_ps comes
from its last 16 reference cycles by the same measure as at tt, and two_run = 1 marks the form.
A settling run that stops with "timestep too small" (a NaN iterate at a pfd reset) is retaken once
at 1.25 ps as `settle_fine`, and settle_step_ps names the step that lock_err_ps comes from.
The transistor half opens with an open-loop run of the whole deck at the preset (`ten_trim`),
started with the pump's start mode over. Its divider period over four periods from 30 ns trims
vctrl by the local gain, and a second open-loop run at the trimmed vctrl (`ten_align`) places the
reference on its first divider edge after 30 ns. The whole deck (`ten_cycle`) then runs ten
reference cycles from the trimmed vctrl, with the step after the third. The ring cycles in each
feedback period are counted on ph0 (ten_ratio, ten_count_min and ten_count_max must all read 16).
The run counts as started in lock only when every edge before the step lies within 25 ps of the
reference (ten_start_err_ps). vctrl is read halfway between reference edges, where the pump is
idle, and its last reading's departure from the line through the three readings before the step is
correction_mv. A later reference leaves the feedback early, so vctrl must fall, and correction_sign
is +1 when it does, -1 when it rises and 0 when it moves less than a quarter of the step's charge
over the seven cycles after it would move the filter. A wrong count, a start out of lock, a sign
other than +1, a silent ring or a divider without edges ends the bench with a named failure after
its figures are printed.

Every deck uses second-order gear integration with a 0.2 ps first step, because trapezoidal
integration stopped on stiff nodes at ff and at the reference input. The loop bench's decks, its
preset oscillator runs included, take a 2.5 ps largest step. With 5 ps a Newton iterate turned NaN
at the pfd's reset release and ended the loop run. The phases bench takes the same 2.5 ps in
every run, and the vco bench 50 points a cycle. `make step-check-vco` reruns the whole vco bench at
tt at 100 points a cycle beside a run at 50, and `make step-check-loop` the loop_phase bench at
1.25 ps beside a run at 2.5 ps, so that every preset, trim and settling run is found again at the
smaller step, and `bench/step_check.py` holds each figure's shift to a
tenth of its margin: fmin, fmax, overlap and amplitude error against their rows, the worst local gain
ratio against the plan's 1.6, the local gain near 5 GHz to 6% (a tenth of the loop gain's 1.6 spread
either way) and lock_err_ps against its 10 ps row. Each half takes about twice its bench's CPU time
and runs outside CI. The table below is from the vco bench of commit 97b3a81, which took 2.5 ps in
every run: the vco bench at tt at 1.25 ps through `signoff sim` with doubled time limits (4550 CPU
seconds), compared by `bench/step_check.py` with the same bench at 2.5 ps in the clean-clone CI run
of that commit. The vco half has not been run on the bench's present step control.

| figure | at 2.5 ps | at 1.25 ps | shift | a tenth of the margin |
|---|---|---|---|---|
| fmin_ghz | 1.5930 | 1.5933 | 0.0004 | 0.091 |
| fmax_ghz | 6.963 | 6.988 | 0.025 | 0.196 |
| overlap_min_pct | 60.86 | 60.92 | 0.06 | 5.09 |
| amp_err_pct | 1.131 | 0.965 | 0.165 | 0.687 |
| kvco_ratio | 1.4213 | 1.4280 | 0.0067 | 0.0179 |
| kvco_centre_ghz_per_v | 8.060 | 8.090 | 0.029 | 0.484 |

Every vco figure moves by less than a tenth of its margin. The loop half was not run to the end on
this release's ring, because it was stopped each time the ring or the bench changed, so 2.5 ps is
not yet shown to be fine enough for lock_err_ps and review-DR12 stays in pending. The earlier form of the check reran only the loop's first 60 ns at
half the step from presets trimmed at the full step, so it measured the presets' shift on
unsettled edges rather than any figure.

Kit cells (the lane's INVx4 load and the pfd's gates) are written at run time by
`bench/kitcells.py` from the kit's netlists. Their parasitic resistors, all under 60 ohm, are merged
and every parasitic capacitance is kept.

### Time of the transistor loop

Every BSIM-CMG device of the loop is evaluated at every time step. With the 2.5 ps largest step the
loop deck at tt (441 ns, 400 ns of it after the step) took 2848 CPU seconds in the clean-clone CI
run of the table below, and the whole tt bench, presets and trim included, 4666 s, over the 30 CPU
minutes that the plan gives the tt loop (pending as loop-cpu-tt). The loop deck runs at about 6.5
CPU seconds a simulated nanosecond, so 400 ns of settling at ss or ff would take about as long, far
over the 10 CPU minutes that the plan gives a corner other than tt.
The loop therefore takes these forms:

| corner | form | lock_err_ps from |
|---|---|---|
| tt | whole transistor loop, 400 ns after the step | loop_phase (lock_typical) |
| ss, ff | two-run form: settling run with the oscillator and divider stood in, ten transistor cycles | loop_phase run settle (lock_corners) |

The two-run form replaces the 50 ns slice of the whole deck that was timed at ss and ff before. Its
runs, their figures and CPU seconds are given under Results.

CPU seconds from the clean-clone CI run of commit 1fd075b (8 cores, empty HOME; exit 0, SIGNOFF OPEN, 87
minutes; two vco runs in signoff sim with two workers each ran beside it from its 50th minute):

| bench | tt | ss | ff |
|---|---|---|---|
| loop_phase (whole loop at tt, two-run form at ss and ff) | 4905 | 2741 | 3088 |
| vco | 2982 | 3537 | 3671 |
| phases | 1467 | 1780 | 1601 |
| amp_threshold, pump, divider, buffer | 178, 36, 97, 65 | 179, 37, 95, 64 | 180, 36, 95, 74 |

The benches that printed their CPU time add up to about 26900 CPU seconds (448 CPU minutes; the pfd
bench prints none, and the comparator polarity fault's phases reruns, 322 s of wall time, are not
counted), and the whole run took 87 minutes, over the plan's 45 minutes and 200 CPU minutes and over
75 minutes. It stands in `signoff/pending` as ci-time, and the vco bench's own share as vco-cpu.

## Setting up and running

The project needs ngspice 45 with the kit's BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`,
Python 3 with pytest (and matplotlib for the plots), and the `signoff` command, which is the
project's sign-off. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. Until every
row of the specification is built and met, the verdict is SIGNOFF OPEN, and `signoff/pending` lists
what is open.

Two commands do all the work on a fresh machine:

| command | what it does |
|---|---|
| `make lock` | the main job: the transistor loop at tt, printing lock_err_ps, power_mw and its figures |
| `make check` | the tests: unit tests of the measurement code, the pending list, then `signoff run signoff/konringlock.toml` whole |

`.ci/run` installs what the tests use and calls `make check`. `make plots` remakes the tuning curves
and the lock transient in `doc/` from fresh vco and loop_phase runs at tt.

## Open items

`signoff/pending` holds every row that is not met, with its best figure, and every row, cell and
fault of the specification that is not built yet. CI prints it.
