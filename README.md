# konringlock

konringlock is a 2.5 to 5.0 GHz integer-N clock PLL for the receive side of a multi-lane serial link,
designed on the ASAP7 predictive FinFET kit at 0.7 V. It multiplies a 312.5 MHz reference by 8 to 16
and drives six CMOS phases, 60 degrees apart, into the lanes' clock trees. The oscillator is a
three-stage differential source-coupled ring with a 4-bit band-switched capacitor bank and
sliding-mode amplitude control: a 1-norm detector sums the rectified stage outputs, a current
comparator weighs that sum against a replica of the common mode raised by the amplitude target, and a
small pump on a hold capacitor sets the ring's tail. Every other block is plain: a tri-state PFD, a
cascoded pump, a second-order passive filter, a TSPC-first divider, a bias cell and CML-to-CMOS phase
buffers.

This release holds the whole loop as transistor-level schematics. The ring's output common mode is
held at 0.72 of vdd by a feedback amplifier on its lift sources, so the bank's MOS capacitors see
the same bias whatever tail current the amplitude loop sets. The loop bench presets vtail from a
settled run at its lock point and locks at tt again. The amplitude target at ss and ff, the control
logic and the loop model follow in later releases.

```
ref ─► pfd ─up/dn─► charge_pump ─vcp─► loop_filter ─vctrl─┬─► vctrl_monitor ─► hi, lo
        ▲  └─ skew                 ▲ c[4:0]                ▼
        │                          │        vco: 3 ring_stage + band_driver + 3 cap_bank (b[3:0])
        │                          │             norm_detector ─► current_comparator (a[2:0])
        │                          │             ─► amp_pump ─► vtail, cm ─► cm_feedback ─► lift
        │                          │                  │ o0..o5
        │                          │        6 cml2cmos ─► ph[5:0] to the lanes
        └─ fb ◄── divider (prescaler + 3 div_cell, r[4:0]) ◄── ph0
bias: vbn, vbp to the detector, comparator, pumps, buffers and monitor
```

## Results

All figures are from transistor-level schematics with ideal resistors and capacitors and 0.15 fF of
wire on every local net. None is from the model or an extracted layout. The run that made each figure
is named in the last column. `make check` runs the block benches (pfd, pump, divider, buffer) at every
corner through `signoff sim` and then `signoff run` on the whole configuration.

| figure | tt | ss | ff | limit or budget | run |
|---|---|---|---|---|---|
| lowest and highest frequency over all bands (GHz) | 1.68, 7.16 | 1.95, 7.31 | 1.61, 7.73 | at most 2.5, at least 5.0 | vco bench, clean-clone CI run |
| least overlap of adjacent bands (%) | 41.0 | 42.0 | 40.4 | at least 10 | vco bench, clean-clone CI run |
| amplitude error against 200 mV, every band point and the starts (%) | 6.6 | 16.9 | 21.6 | at most 8 | vco bench, clean-clone CI run |
| starts from vtail at 0 and vdd: last within 8% (ns), starts never within 8% | 198, 0 | 400, 2 | 400, 4 | 400 | vco bench, clean-clone CI run |
| worst local gain ratio in a band over 0.27 to 0.43 V | 1.55 | 1.45 | 2.12 | 1.6 | vco bench, clean-clone CI run |
| local gain at the point nearest 5 GHz (GHz/V), band | 5.41, 14 | 4.98, 13 | 6.10, 13 | | vco bench, clean-clone CI run |
| df/dvtail there (GHz/V), its ratio to the local gain | 4.14, 0.76 | 5.91, 1.19 | -4.79, 0.78 | ratio 0.25 | vco bench, clean-clone CI run |
| least amplitude with vtail at vdd (mV), settled vtail below vdd (V) | 346, 0.277 | 273, 0.151 | 392, 0.346 | 216, 0.1 | vco bench, clean-clone CI run |
| vtail chatter (mV pp) at (MHz), chatter spur (dBc) | 0.95 at 725, -57.3 | 10.4 at 27.6, -5.1 | 1.46 at 821, -53.5 | 2 mV pp, -50 dBc | vco bench, clean-clone CI run |
| held vtail droop over 100 us (mV) | 0.33 | 24.3 | 0.20 | | vco bench, clean-clone CI run |
| phases: seeds that failed, rms spacing error of the rest at the buffers and at the ring (degrees) | 5, 6.10, 0.83 | 4, 5.43, 0.65 | 6, 6.28, 1.12 | 0, 2.5 | phases bench, clean-clone CI run (its phases.csv) |
| phases: amplitude of the seeds that ran (mV) | 122 to 341 | 88 to 262 | 101 to 386 | 184 to 216 | phases bench, clean-clone CI run (its phases.csv) |
| pfd least UP and DN pulse (ps) | 87.2 | 125.4 | 61.6 | about 90 at tt, 130 at ss | pfd bench, `make check` |
| pfd skew bit at 0, +-5, +-10 ps, and at +-30, +-80 ps | 0, 1 | 0, 1 | 0, 1 | clear in lock, set at 30 ps | pfd bench, `make check` |
| pump current at code 6, UP and DN (uA) | 16.11, 16.11 | 16.22, 16.40 | 16.29, 16.25 | 16 | pump bench, `make check` |
| pump mismatch over 0.25 to 0.45 V, codes 6 and 31 (%) | 0.62 | 1.64 | 0.62 | 3 at ss | pump bench, `make check` |
| pump static offset at zero phase error (ps) | 0.97 | 0.30 | 5.33 | 4 | pump bench, `make check` |
| pump tri-state leakage (nA) | 0.014 | 0.008 | 0.019 | 0.5 net at 125 C | pump bench, `make check` |
| divider: ratios 8 to 16 wrong, highest tested input (GHz) | 0, 10 | 0, 10 | 0, 10 | 0, 1.1 times the ring's top | divider bench, `make check` |
| divider power at 5 GHz, N = 16 (uW) | 6.8 | 6.1 | 8.1 | 400 | divider bench, `make check` |
| phase buffer duty at 5 GHz (%), delay (ps) | 52.1, 43.7 | 50.8, 57.2 | 52.0, 34.0 | 50 +- 5 | buffer bench, `make check` |
| phase buffer power with its load (uW), input capacitance (fF) | 42.5, 0.71 | 36.9, 0.66 | 51.2, 0.73 | 500 | buffer bench, `make check` |
| bias current (uA), start from enable (ns) | 9.99, 10.9 | 9.20, 17.1 | 10.67, 5.7 | 10 | buffer bench, `make check` |
| supply power at 5 GHz, buffers included (mW) | 2.78 | | | 16 (power row) | loop_phase, clean-clone CI run of commit 769b4a1 |
| lock_err_ps after a 100 ps reference step, N = 16 | 131 (not met) | slice only, 476 ps late at 90 ns | slice stopped in ngspice | 10 (lock_typical at tt) | loop_phase, clean-clone CI run of commit 769b4a1 |
| loop preset: band, vctrl (V), local gain (GHz/V), pump code (uA) | 13, 0.414, 5.60, 3 (10.5) | | | | loop_phase, clean-clone CI run of commit 769b4a1 |

The lock figures at tt come from loop_phase in the clean-clone CI run of commit 769b4a1 (schematic). With the reworked ring the
feedback error after the 100 ps step swung to 472 ps late near 100 ns and was still falling at the
end of the 300 ns run, 62 ps late, so lock_typical is not met. vtail is released 20 ns into the
deck, and the amplitude loop's swing then moves the ring through df/dvtail, which is 0.76 times the
local gain at tt (review finding DR14). The first ring, whose loop met the row at 4.13 ps, had no
amplitude headroom at ss and a band plan crowded below 3.3 GHz. At ss the 50 ns slice runs 476 ps
late at 90 ns, and at ff the slice's deck stopped in ngspice.

`doc/tuning.png` shows the tuning curves of every band at five vctrl points at tt, ss and ff, and
`doc/phases_tt.png` each seed's six spacings at the buffer outputs at tt, drawn by `doc/plot.py`
from the tables of the vco and phases benches in the clean-clone CI run of commit 769b4a1 (schematic). `make plot-tuning`,
`make plot-phases` and `make plot-lock` remake them from fresh runs and need matplotlib.
`doc/lock_transient_tt.png` is from the first ring's clean-clone run and is not yet redrawn.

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
| norm_detector | six averaging resistors for the common mode, six rvt followers on three 15 kohm source resistors, three replica followers |
| current_comparator | detector and replica mirrors, amplitude target of 2.5 uA a code step, second stage matched to the fold diode |
| amp_pump | 5 uA up and down into 2 pF, rvt switches, hold |
| bias | beta-multiplier of 7.4 kohm with start-up, vbn and vbp at 10 uA |
| cml2cmos | sram input pair on a degenerated slvt mirror, feedback inverter, gated output |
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
| preset, hold | input | vctrl to vdd/2, standby isolation |

## Benches

Every bench is `bench/run NAME`, run by `signoff` through `signoff/konringlock.toml` at tt
(0.70 V, 25 °C), ss (0.665 V, 125 °C, R and C +20%) and ff (0.735 V, -40 °C, R and C -20%). Each
prints its own CPU seconds as `cpu_s`.

| bench | what it runs |
|---|---|
| vco | `bench/vco.sp` with bias and six loaded buffers: every band as a staircase over vctrl 0.25 to 0.45 V in 0.05 V steps with the amplitude loop running, bands 0 and 15 started from vtail at 0 and at vdd, every band with vtail held at vdd (headroom), df/dvtail against the local gain at the point nearest 5 GHz, the amplitude loop's chatter, and the held vtail's leakage |
| phases | `bench/phases.sp`: the same oscillator and loads at the point nearest 5 GHz, nominal and over 20 fixed mismatch seeds (delvtrand of 15 mV over the root of the fin count on every device), six phase spacings at the buffer outputs and the ring's amplitude |
| pfd | pfd with feedback offsets of 0, +-30 and +-80 ps: UP and DN widths and the skew bit |
| pump | pump output swept across the vctrl window at codes 6 and 31, tri-state and standby leakage, filter step |
| divider | every ratio from 8 to 16 at 5 GHz, highest input frequency, power, input capacitance |
| buffer | one phase buffer with the bias cell: duty cycle, delay, power, input capacitance, bias start |
| loop_phase | the whole transistor loop at N = 16 and 5 GHz, preset in lock, after a 100 ps reference step |

loop_phase finds its preset at its own corner. A 60 ns oscillator run gives a first vtail.
Oscillator runs at vctrl 0.35 V bisect the band code, whose frequency rises with the code, and the
nearer of the two bands around 5 GHz is taken. Two more runs at 0.30 and 0.40 V give the local gain,
and a quadratic through the three points gives vctrl for 5 GHz. A 60 ns run at that band and vctrl
lets the amplitude loop settle, and its vtail, averaged over the last 10 ns, presets every loop deck.
The run fails when vtail still drifts more than 1 mV over that window. The pump code comes from
Icp = N wc^2 (Cz + Cp) / (Kvco sqrt(1 + Cz/Cp)) with a 5.4 MHz crossover. The oscillator runs read
about 1% fast against the whole deck, so an open-loop run of the whole deck trims vctrl by the local
gain. Its vtail is released at 20 ns, and the divider's period is read over 20 periods from 32 ns on.
The trim fails when vtail drifts more than 1 mV in that window or fewer than 20 periods are found. A
second open-loop run finds the divider's first edge after 30 ns, the reference is placed on the
divider's edges, and the pump is enabled 1 ns before the first reference edge. vtail is held at its
preset for the first 20 ns of every deck while the rest settles. The reference (15 ps edges through
1 kohm and 10 fF of wire) steps 100 ps late after three cycles, and the run goes on for 400 ns.
lock_err_ps is the largest reference-to-feedback edge error over the last 16 reference cycles,
measured at the pfd's inputs.

Every deck uses second-order gear integration with a 0.2 ps first step, because trapezoidal
integration stopped on stiff nodes at ff and at the reference input. The loop bench's decks, its
preset oscillator runs included, take a 2.5 ps largest step. With 5 ps a Newton iterate turned NaN
at the pfd's reset release and ended the loop run. The vco and phases benches take the same
2.5 ps in every run. `make step-check` reruns the vco bench's band nearest 5 GHz at its five points
and the loop's first 60 ns (through the step) at half the step, and prints the shifts. Its loop half
at tt (schematic, run of `make step-check` on this release) moved the feedback edges by up to 75.5
ps: with a 1.25 ps step the ring ran about 0.2% faster before the pump took over, from the same
presets trimmed at 2.5 ps, so the divided edges started 60 ps further ahead and the loop had not
pulled the difference in by 60 ns. That is far beyond a tenth of the lock row's margin, so 2.5 ps is
not yet shown to be fine enough for the loop's frequency, and review-DR12 stays in pending. The vco
half of that run did not finish within the bench's time limit of the day (20 minutes).

Kit cells (the lane's INVx4 load and the pfd's gates) are written at run time by
`bench/kitcells.py` from the kit's netlists. Their parasitic resistors, all under 60 ohm, are merged
and every parasitic capacitance is kept.

### Time of the transistor loop

Every BSIM-CMG device of the loop is evaluated at every time step. With the 2.5 ps largest step the
whole tt bench (a loop deck of about 341 ns) took 2660 CPU seconds in the clean-clone CI run of the
table below, within the 30 minutes that a corner is given (the first ring's bench took 4529 s in an
earlier clean-clone run). It runs whole at tt, because lock_typical is judged on it. At ss and ff, loop_phase runs the same deck for 50 ns after the step and reports
that slice's CPU time (slice_cpu_s), and lock_corners stands in pending.

The two-run form will stand in at ss and ff. The settling run uses the behavioural oscillator and
divider of `bench/behavioural.sp`, fitted at that corner to the vco and divider benches (frequency
against vctrl around the lock point, the oscillator's gain, the divider's delay), with the transistor
pfd, pump and filter, and it gives lock_err_ps. A second run of ten reference cycles on transistors
alone, started in lock with a small phase error, must show the divider's count of 16 and a pump
correction of the right sign. Each figure names its run.

CPU times from the clean-clone CI run of commit 769b4a1 (8 cores, nothing else running at its start):

| bench | tt | ss | ff |
|---|---|---|---|
| loop_phase (whole at tt, 50 ns slice elsewhere) | 2660 s | 1343 s | stopped |
| vco | 2583 s | 3595 s | 4233 s |
| phases | 1709 s | 2401 s | 1672 s |
| pump, divider, buffer | 43, 103, 13 s | 45, 103, 15 s | 44, 108, 15 s |

That run took about 62 minutes and its benches about 26000 CPU seconds, over the plan's 45 minutes
and 240 CPU minutes. It stands in `signoff/pending` as ci-time, and the vco bench's own share as
vco-cpu.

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
