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

This first release holds the whole loop as transistor-level schematics, and the whole transistor
loop locks at tt after a 100 ps reference step (see Results). The oscillator's rework for the slow
and fast corners, the control logic and the loop model follow in later releases.

```
ref ─► pfd ─up/dn─► charge_pump ─vcp─► loop_filter ─vctrl─┬─► vctrl_monitor ─► hi, lo
        ▲  └─ skew                 ▲ c[4:0]                ▼
        │                          │        vco: 3 ring_stage + band_driver + 3 cap_bank (b[3:0])
        │                          │             norm_detector ─► current_comparator (a[2:0])
        │                          │             ─► amp_pump ─► vtail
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
| lowest and highest frequency over all bands (GHz) | 1.60, 11.47 | stops | stops | at most 2.5, at least 5.0 | vco bench, `signoff sim` at tt |
| least overlap of adjacent bands (%) | 40.2 | stops | stops | at least 10 | vco bench, `signoff sim` at tt |
| amplitude error against 200 mV, every band and both starts (%) | 2.6 | stops | stops | at most 8 | vco bench, `signoff sim` at tt |
| start from vtail at 0 or vdd to within 8% (ns) | 250 | not within 300 | stops | 400 | vco bench, `signoff sim` at tt; ss from the CI run |
| df/dvtail (GHz/V), vtail chatter (mV pp), chatter spur (dBc) | 8.97, 0.68, -53.3 | stops | stops | 2 mV pp, -50 dBc | vco bench, `signoff sim` at tt |
| held vtail droop over 100 us (mV) | 0.32 | stops | stops | | vco bench, `signoff sim` at tt |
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
| supply power in lock at 5 GHz, buffers included (mW) | 0.755 | | | 16 (power row) | loop_phase, clean-clone CI run |
| lock_err_ps after a 100 ps reference step, N = 16 | 4.13 | slice only, 502 ps early at 89 ns | slice only, 56 ps early at 90 ns | 10 (lock_typical at tt) | loop_phase, clean-clone CI run |
| loop preset: band, vctrl (V), local gain (GHz/V), pump code (uA) | 12, 0.344, 7.15, 2 (8.1) | | | | loop_phase, clean-clone CI run |

The lock figures at tt come from loop_phase in a clean-clone run of `.ci/run` (schematic). After the
100 ps step the error peaked at -114 ps, overshot to about +18 ps near 130 ns and fell slowly, because
of the filter's 1.4 MHz zero, so the largest error over the last 16 reference cycles of the 300 ns
settling run was 4.13 ps with junction areas on every device (6.18 ps without them in the previous
clean-clone run). Before the step the feedback edges sit 16 ps ahead of the reference, because the reference is placed on
the divider's edges without its own source delay. At ss the 50 ns slice runs away after the step
(review findings DR13 and DR14), and at ff the slice runs through but is still settling at 90 ns.

`doc/tuning_tt.png` shows the tuning curves of every band at vctrl 0.25 and 0.45 V, drawn by
`doc/plot.py` from the tuning table of the vco run at tt (schematic). `doc/lock_transient_tt.png`
shows the feedback error at each reference edge after the step, drawn by the same script from the
loop_phase run of the same clean-clone CI run (schematic). `make plot-tuning` and `make plot-lock` remake each
from a fresh run at tt, and need matplotlib.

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
| ring_stage | 200-fin slvt pair on 590 ohm loads with vtail-gated pmos loads beside them, 80-fin 40 nm tail, pmos common-mode lift mirrored from a tail replica, four 100 nm slvt varactor slices a side coupled by 170 fF and biased from divider taps, enable foot |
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

loop_phase finds its preset at its own corner. A 60 ns oscillator run settles the amplitude loop's
vtail. Oscillator runs at vctrl 0.35 V bisect the band code, whose frequency rises with the code,
and the nearer of the two bands around 5 GHz is taken. Two more runs at 0.30 and 0.40 V give the
local gain, and a quadratic through the three points gives vctrl for 5 GHz. The pump code
comes from Icp = N wc^2 (Cz + Cp) / (Kvco sqrt(1 + Cz/Cp)) with a 5.4 MHz crossover. The oscillator
runs read about 1% fast against the whole deck, so a 45 ns open-loop run of the whole deck measures
the divider's period and trims vctrl by the local gain. A second open-loop run finds the divider's
first edge after 30 ns, the reference is placed on the divider's edges, and the pump is enabled 1 ns
before the first reference edge. vtail is held at its preset for the first 20 ns of every deck while
the rest settles. The reference (15 ps edges through 1 kohm and 10 fF of wire) steps 100 ps late after
three cycles, and the run goes on for 300 ns. lock_err_ps is the largest reference-to-feedback edge
error over the last 16 reference cycles, measured at the pfd's inputs.

Every deck uses second-order gear integration with a 0.2 ps first step, because trapezoidal
integration stopped on stiff nodes at ff and at the reference input. The loop bench's decks, its
preset oscillator runs included, take a 2.5 ps largest step. With 5 ps a Newton iterate turned NaN
at the pfd's reset release and ended the loop run. The vco and phases benches take the same
2.5 ps in every run. `make step-check` reruns the vco bench's band nearest 5 GHz at its five points
and the loop's first 60 ns (through the step) at half the step, and prints the shifts.

Kit cells (the lane's INVx4 load and the pfd's gates) are written at run time by
`bench/kitcells.py` from the kit's netlists. Their parasitic resistors, all under 60 ohm, are merged
and every parasitic capacitance is kept.

### Time of the transistor loop

The whole loop holds about 570 BSIM-CMG devices, and every one is evaluated at every time step. With
the 2.5 ps largest step the whole tt bench (a loop deck of about 342 ns) took 4529 CPU seconds in the
clean-clone CI run (the table below), so the whole bench passes the 30 minutes that a corner is
given. It still runs whole at tt, because lock_typical is judged on it. At ss and ff, loop_phase runs the same deck for 50 ns after the step and reports that
slice's CPU time (slice_cpu_s), and lock_corners stands in pending.

The two-run form will stand in at ss and ff. The settling run uses the behavioural oscillator and
divider of `bench/behavioural.sp`, fitted at that corner to the vco and divider benches (frequency
against vctrl around the lock point, the oscillator's gain, the divider's delay), with the transistor
pfd, pump and filter, and it gives lock_err_ps. A second run of ten reference cycles on transistors
alone, started in lock with a small phase error, must show the divider's count of 16 and a pump
correction of the right sign. Each figure names its run.

CPU times on this machine, 8 cores shared with other runs:

| run | corner | CPU time |
|---|---|---|
| loop_phase, whole bench with the 300 ns settling run | tt | 4529 s (clean-clone CI run) |
| loop_phase, whole bench with a 50 ns slice after the step | ss | 2438 s (clean-clone CI run) |
| vco, whole bench | tt | 3998 s (clean-clone CI run) |
| pfd, pump, divider, buffer | each corner | 89 to 93, 52 to 54, 138 to 142 and 14 to 16 s (clean-clone CI run) |

That clean-clone run of `.ci/run` took about 85 minutes on 8 cores, well over the plan's 45
minutes, and its benches' CPU time passes the 240 minutes allowed. It stands in `signoff/pending` as
ci-time.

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
