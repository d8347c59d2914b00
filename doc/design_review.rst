Design review findings
======================

The plan was reviewed before design work. Each finding below names the case that failed, how serious
it is, the fix that the design carries, and the bench or run that covers it. Findings whose part is not
built yet name that part and stand in signoff/pending until it exists.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A detector referred to a fixed voltage reads a silent ring (every output at vdd) as far above
       target, so the amplitude pump drives vtail down and the ring never starts.
     - Blocks amplitude and cold start
     - The comparator's reference is three replica followers at the outputs' common mode, taken from
       six averaging resistors, so a silent ring at any tail current reads below target.
     - vco bench at tt, ss and ff: bands 0 and 15 started from vtail at 0 and at vdd, printing
       start_ns and start_amp_err_pct. At ss the band-0 start from vtail at 0 is not within 8% by
       the end of its 0.3 us run, which stands in pending.
   * - DR2
     - Ideal bank capacitors follow cscale while the FinFET varactor does not, so the bottom band rises
       above 2.5 GHz at ff and the overlap collapses at ss.
     - Blocks range_low, band_overlap
     - Bank and varactor are the same 100 nm nmos_slvt gate capacitance, so step and fine range track.
     - vco bench at ss and ff (fmin_ghz, fmax_ghz, overlap_min_pct). At both
       passives-against-transistors crossings the range misses an end, which stands in pending
       (crossings).
   * - DR3
     - A cascoded pump at ss needs about 275 mV of its 665 mV supply, so a lock point near a rail
       leaves the UP side in triode and offsets lock by about 10 ps.
     - Blocks lock_corners
     - vctrl window 0.25 to 0.45 V, pump matched within 3% inside it at ss.
     - pump bench at every corner (mismatch_pct over the window, codes 6 and 31). loop_phase at ss is
       part of lock_corners, which stands in pending.
   * - DR4
     - A coarse binary search can end a whole band off, cal_fail is never set, and the sequencer
       waits forever.
     - Blocks cold_lock
     - Final nearest-of-two decision on 96-cycle counts, one band step on a monitor rail flag, a lock
       timeout with one more search and then cal_fail.
     - The logic bench's cases top_n16 and bottom_n8 (the target 0.5, 0.7 and 0.9 of a band step from
       vmid), top_n15, cannot_lock and cold_n8 to cold_n16 at tt, ss and ff, and cold_lock_ns at
       N = 8, 12 and 16 in the model bench.
   * - DR5
     - Count windows on reference rising edges move by one count in a phase step, so lol fires in
       lock. Restarts count with vctrl at a rail.
     - Blocks the lock rows and cold_lock
     - Windows bounded by reference falling edges, lol only beyond one count, every restart from the
       vmid preset.
     - The logic bench's cases feedback_sweep (no lol), two_count_slip (lol), ratio_write,
       standby_in_search and reset_in_search at tt, ss and ff.
   * - DR6
     - The kit flip-flop's reset takes 61 to 74 ps, so UP and DN pulse for 80 to 100 ps each cycle and
       a 50 ps lock window never qualifies.
     - Blocks cold_lock and relock
     - A skew sampler in the pfd, whose window is made of the same kit gates as the reset path,
       gives one skew bit a cycle. The reset ends through the flip-flops' set, for an 87 ps pulse at
       tt and 125 ps at ss.
     - pfd bench at tt, ss and ff with feedback offsets of 0, +-30 and +-80 ps (pulse widths and
       skew bit).
   * - DR7
     - A 6.5 MHz crossover gives a 10.4 MHz closed-loop bandwidth, so a 1.4 loop-gain spread reaches
       15 MHz, and a band-keyed pump table adds the corner spread.
     - Blocks bandwidth_high
     - Crossover 5.4 MHz, pump entries from each band's gain at the ratio's own frequency, gain
       measured locally at each lock point.
     - The model bench at tt, ss and ff, every ratio from 8 to 16 in the band that the search picks,
       at the lock point's own gain and the generated table's code: bw_min_mhz 7.25, 8.35 and 6.38,
       bw_max_mhz 8.19, 10.62 and 7.61 (signoff sim runs /work/runs/s29/modelbench/tt2, ss2 and ff2;
       block figures from the schematic, loop figures from the model).
   * - DR8
     - An offset on one half-wave follower moves the detector's mean, so two-fin followers give about
       7% amplitude sigma.
     - Blocks amplitude, hidden
     - Followers and mirrors sized for matching, and the amplitude_seeds row over 20 seeds.
     - The phases bench over 20 fixed seeds at every corner: amplitude_seeds met at tt, ss and ff
       (signoff sim runs /work/runs/s25/phases/tt3, ss3 and ff3, schematic); seeds still pumping
       after their parts stand as phases-seeds-unsettled.
   * - DR9
     - A 65 MHz error at wake and 16 open-loop cycles take relock at ss past 500 ns, and a tri-stated
       pump of tens of fins can leak more than 2 nA.
     - Blocks relock
     - Divider release and pump enable on one reference edge, guarded RVT isolation switch.
     - pump bench prints the tri-stated leakage and the guarded standby leakage on vctrl, and the
       model bench's relock_ns runs the control's wake after 100 us of standby with that leakage and
       the held vtail's droop at every corner.
   * - DR10
     - The plan's runs add to about 333 CPU minutes, over the CI budget.
     - CI time
     - Loop benches start in lock, the transistor loop runs whole at tt, and ss and ff, where it
       would pass 30 minutes, use the two-run form.
     - cpu_s of every bench in the CI log and the README's table of CPU times. The whole loop at tt
       takes about 4900 CPU seconds with the 2.5 ps step, so CI is over its budget (pending).
   * - DR11
     - The varactors see the output common mode, which moves with vtail, so amplitude chatter
       modulates the frequency.
     - Risk to jitter and spurs
     - Not shown to fail. The chatter is kept small by the amplitude pump's slew.
     - vco bench prints kvtail_ghz_per_v, vtail_ripple_mv and chatter_spur_dbc at every corner.

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The lock timer runs from pump enable and expires before a band step can lock and qualify, so a
       good part ends in cal_fail.
     - Blocks cold_lock
     - The lock timer restarts at the band step and is sized for slow-corner settling plus
       qualification.
     - The logic bench's case lock_timer (N = 12, search forced a band high) at tt, ss and ff. At ss
       lock comes within the first 1.2 us, so the restart itself is not exercised (pending).
   * - R2-2
     - The first UP pulses after pump enable lift vctrl past 0.43 V, the band steps the wrong way,
       and the loop cannot return.
     - Blocks cold_lock
     - A rail flag acts only after 32 reference cycles, and the divider is aligned at pump enable in
       the cold sequence too.
     - The logic bench's cases phase_m6of8 to phase_p6of8, the first feedback edge swept over three
       quarters of a period either side at pump enable, at tt, ss and ff.
   * - R2-3
     - A steady 0.9% frequency error never moves a 96-cycle count by more than one, so lol stays
       clear while the loop slips.
     - Wrong clock reported as locked
     - After lock, lol is also set when the skew bit stays set for 16 consecutive cycles.
     - The logic bench's case frequency_error (0.5% after lock) at tt, ss and ff.
   * - R2-4
     - Cold lock and relock are judged without the ring's amplitude start-up time or the held vtail's
       droop, so the search can start on a silent ring.
     - Blocks cold_lock and relock
     - The vco bench measures the start-up time and the held vtail's droop at every corner. The
       search start waits for the amplitude, and the model takes both figures.
     - The model keeps the ring silent until the armed start brings vtail into the band, at the model
       bench's start slew, and relock takes the held droop. The ring's own restart after a wake is not
       modelled (pending).

Findings on the first landing
-----------------------------

The transistor design of the first landing was reviewed in turn, by rerunning its failing cases at
the stated corners. The oscillator carries most of these findings, and the oscillator's rework
covers them. Each stands in signoff/pending under its own key until its bench shows it met at every
corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR12
     - With a 5 ps largest step a Newton iterate turns NaN at the pfd's reset release and the loop
       run ends in "timestep too small". The ring's frequency also moves 0.7% between 5 ps and 1 ps.
     - Blocks lock_typical and every frequency figure
     - Every deck of the vco, phases and loop benches takes a 2.5 ps largest step.
     - loop_phase at tt runs through (lock_typical). `make step-check-vco` and `make step-check-loop`
       rerun each whole bench at half the step, presets and trims included, and hold each figure's
       shift to a tenth of its margin (review-DR12 in pending until both are recorded within it).
   * - DR13
     - At ss with vtail held at vdd, band 12 reaches 163 to 171 mV against the 200 mV target, so
       vtail runs to the rail and the loop runs away after the phase step.
     - Blocks amplitude, lock_corners and cold_lock at ss
     - Ring headroom of at least 216 mV at ss with vtail at vdd, settled vtail at least 0.1 V
       below vdd at every corner.
     - The vco bench's held-vtail run over every band (headroom_mv) and the settled vtail's margin
       (vtail_margin_v) at every corner. The headroom is met; the settled vtail sits 0.099 V below
       vdd at ss with the deadband loop, whose start from vdd stops at the top of its band (clean-clone
       CI run of commit 500ae35; pending as vtail-margin-ss).
   * - DR14
     - df/dvtail of 8.97 GHz/V rivals the local Kvco, because the varactors see the output common
       mode, which the tail current sets.
     - Blocks lock_corners, risk to jitter
     - \|df/dvtail\| at most 0.25 times the local Kvco at the lock point at every corner. The
       output common mode is held at 0.72 of vdd by cm_feedback on the lift sources, and the
       vtail-gated loads are gone.
     - The vco bench's kvtail_ratio at the point nearest 5 GHz at every corner. With the common mode
       held the ring still speeds up with its tail current, so the ratio is missed (pending as
       review-DR14, failure note: Tail current steers the ring with its common mode held).
   * - DR15
     - The comparator's flip point is 192 to 199 mV at tt, 222 to 225 mV at ss and 152 to 159 mV at
       ff, because the target current is proportional to absolute temperature.
     - Blocks amplitude at ss and ff
     - The target is the threshold difference of an sram and an rvt device in one pair on the
       detector's and the replica's nodes, sized so that it follows the weak-inversion followers'
       law over temperature, flat within 2%.
     - amp_threshold at tt, ss and ff (threshold_mv, delay_ns) and the vco bench's amplitude row at
       every corner. The threshold-flat detector and comparator are back in the blocks with their
       delay cut from 3.8 to 1.45 ns at tt (failure note: Threshold-flat amplitude comparison too
       slow for the amplitude loop). With the two decisions the band's centre reads 199.8, 197.6
       and 199.0 mV at tt, ss and ff, with delays of 1.72, 2.01 and 1.41 ns (signoff sim, runs
       /work/runs/s22/thr2_tt, thr2_ss and thr2_ff, schematic).
   * - DR16
     - The 100 kohm vmid divider leaves vctrl at 0.09 V (tt) after the 48-cycle preset from a
       discharged filter.
     - Blocks cold_lock and restarts
     - A stronger divider enabled only in preset, onto vctrl and Cz's node.
     - The model bench measures the preset's level and strength (0.350, 0.330 and 0.370 V behind 2.16,
       2.98 and 1.58 kohm at tt, ss and ff with the strong divider), and the model's cold lock runs the
       search behind it. The preset from either rail misses its 48-cycle budget, and no bench runs
       it.
   * - DR17
     - Band 12's local Kvco runs from 8.9 to 1.6 GHz/V across the window, so a lock point near the
       top gives 2.5 MHz of bandwidth and 45 degrees of margin.
     - Blocks bandwidth_low, phase_margin and the band search
     - The varactor's C-V step centred in the window, local Kvco within 1.6:1 over 0.27 to 0.43 V.
     - The vco bench's five points a band (kvco_ratio) at every corner, within 1.6 at tt, ss and ff
       in the clean-clone CI run of commit 97b3a81, but 1.62 at ss and 1.69 at ff with the
       threshold-flat amplitude loop (pending as review-DR17).
   * - DR18
     - The pump's mirrors run in weak inversion, so the UP/DN sigma is 9 to 13%.
     - Blocks lock qualification on a share of parts
     - Mirrors out of weak inversion, matched pairs at equal size, sigma at most 1%.
     - A 20-seed run of the pump bench, with the loop at every corner (pending).
   * - DR19
     - The bands span 1.60 to 11.47 GHz at tt and crowd below 3.3 GHz.
     - Kvco and spur at 5 GHz, divider margin
     - Band 15 top between 6.6 and 8 GHz and band 0 bottom at most 1.8 GHz at tt, with fixed
       capacitance.
     - The vco bench at every corner (fmin_ghz, fmax_ghz, overlap_min_pct), and the divider bench,
       whose every ratio divides correctly up to 10 GHz at every corner, above 1.1 times the top band
       at ff.
   * - DR20
     - The ring draws about 0.35 mW of its 2 mW budget, which leaves the jitter row little margin.
     - Jitter margin
     - The ring at its budgeted power.
     - The reworked ring draws about 3 mW at tt in a study run (failure note: Ring rework, common
       mode, tail sensitivity and vtail load). The
       model's jitter by source at tt is not built (pending).
   * - DR21
     - The vco bench alone takes 251 CPU minutes over three corners, and loop_phase allowed 150
       minutes.
     - CI over its limit on fewer cores
     - The vco bench within 15 CPU minutes a corner, the sum of cpu_s of one CI run within 240 CPU
       minutes.
     - cpu_s of every bench in the CI log, tabled in the README: the clean-clone CI run of commit bef7c76 read 13700 CPU s (228 CPU minutes) and 37 minutes, within 240 and 45; the vco bench's 12 minutes
       a corner are over at ff (pending as vco-cpu).
   * - DR22
     - No device of the project's blocks carries junction areas, so the schematics have no junction
       capacitance.
     - Every frequency and delay figure
     - Areas and perimeters on every device from its fin count by one rule.
     - The netlist test of every block, which checks each device against the rule, and every bench
       rerun with the areas in the clean-clone CI run of this release.

Findings on the oscillator rework
---------------------------------

The reworked ring, its benches and the loop that lost lock_typical were reviewed again by rerunning
their failing cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - The loop at tt ended 131 ps late. Its vtail preset came from a run at vmid in another band,
       and vctrl was trimmed inside the amplitude loop's swing after vtail's release.
     - A met row lost
     - vtail preset from a settled run at the lock band and vctrl: the whole deck's open-loop trim
       run, with the amplitude pump's start mode armed, whose vtail over its last 10 ns presets the
       loop decks and is refused when it drifts more than 1 mV there or from 40 ns on. vctrl trimmed
       over 20 feedback periods in the same run once vtail has settled. lock_typical met and out of
       pending.
     - loop_phase at tt (lock_typical), 7.46 ps in the clean-clone CI run of commit 97b3a81, and
       8.10 ps with the trim's preset in the clean-clone CI run of commit a2e9a8d.
   * - DR24
     - The amplitude pump slews 2.4 mV/ns against a 4 ns comparison, its up path starves at ss, and
       the chatter is read from a 20 ns window that cannot resolve a tone under 50 MHz.
     - Blocks the flat comparator and amplitude at ss and ff
     - Two-speed pump with equal up and down slew, chatter read from a settled run of 200 ns. The
       bang-bang loop's chatter spur grows with S·Td², so the comparator makes two decisions a band
       apart and the pump is idle, its hold switch open, while the amplitude is inside the band.
     - The vco bench at every corner: the pump module's slews, ratio, start slew, blanking and held
       and in-band droop, the start figures, and the chatter read from the last 200 ns of the start
       from vtail at 0; amp_threshold at every corner for the band's edges, centre and half-width.
       The slew ratio is missed (pending as review-DR24; failure notes: Amplitude loop chatter spur
       with the threshold-flat comparator, Amplitude deadband closed by the decisions' mirror
       offsets, Amplitude pump leakage inside the band at ss).
   * - DR25
     - The detector and comparator carry a threshold sigma near 66%.
     - Blocks amplitude_seeds and phase_spacing
     - Every device sized for a threshold sigma of at most 0.7%.
     - amp_threshold over 20 fixed seeds at tt (threshold_sigma_pct, 0.60% for the band's centre
       in signoff sim run /work/runs/s22/thr2_tt) and amplitude_seeds in the phases bench.
   * - DR26
     - The phase buffers' input offset adds 5.4 to 6.3 degrees rms to the ring's 0.65 to 1.12.
     - Blocks phase_spacing
     - Each buffer's input-referred offset sigma at most 2.5 mV.
     - The phases bench (pending as buffer-spacing and phase_spacing).
   * - DR27
     - The step check reran the loop's first 60 ns at half the step from presets trimmed at the full
       step, so it measured the presets' shift on unsettled edges.
     - The step rule is not shown
     - Each whole bench rerun at half the step, everything that depends on the step found again,
       each figure held to a tenth of its row's margin.
     - `make step-check-vco` and `make step-check-loop`, outside CI, recorded in the README. The vco
       half is within a tenth of every margin at tt; the loop half is not run yet (pending as
       review-DR12).
   * - DR28
     - About 26000 CPU seconds in one CI run would take over 3.5 hours on two cores.
     - CI refused on a smaller machine
     - Everything CI starts within 200 CPU minutes, cut by stimulus and start.
     - cpu_s of every bench in the CI log, tabled in the README: the clean-clone CI run of commit bef7c76 read 13700 CPU s (228 CPU minutes) and 37 minutes, within 240 and 45, against the plan's 240 CPU
       minutes, which later findings (DR38) set in place of 200.
   * - DR29
     - The pump code ignores the filter resistor's spread, which leaves 52 to 53 degrees of margin
       at ff.
     - Blocks phase_margin at ff
     - The pump's reference current a fixed voltage across a resistor of the filter's kind.
     - The model bench's pm_min_deg at every corner. With Cz at 14 pF it read 61.55, 60.42 and 54.56
       at tt, ss and ff (runs /work/runs/s29/modelbench/tt2, ss2 and ff2). Cz is now 17 pF, the
       plan's own fallback, and the table is regenerated for it: 64.16, 61.10 and 59.55 (signoff sim
       runs /work/runs/s30/model17_tt, model17_ss and model17_ff). The pump's reference across a
       resistor of the filter's kind is not built (pending as review-DR29).
   * - DR30
     - 300 ns of settling leaves 3 ps of margin at tt and none at ff.
     - Blocks lock_corners, lock_typical marginal
     - Lock judged after 400 ns of settling, the two-run form where that passes 30 CPU minutes.
     - loop_phase at tt settles 400 ns. The two-run form at ss and ff is not built (pending as
       review-DR30).
   * - DR31
     - The held vtail droops 24 mV in 100 us at ss through the amplitude pump's hold switches.
     - Blocks relock at ss
     - A guarded hold switch or a larger hold capacitor, the held vtail within 2 mV at ss.
     - The vco bench's vtail_droop_mv from the pump module at every corner. The three ring tail
       gates alone leak 0.54 nA at ss, so the hold capacitor is 40 pF, and the droop is still over
       2 mV at ss (pending as vtail-droop-ss, failure note: Amplitude pump slew ratio and held droop
       near vdd at ss).

Findings on the amplitude window
--------------------------------

The amplitude loop with two decisions a band apart and an idle pump inside the band was reviewed by
working its in-lock correction, a turned-over window, a wake and a start by hand and in an averaged
linear model of the loop, with one wake from a held vtail run in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR32
     - Every correction in lock ran the hold slew (0.26 mV/ns) for one loop delay, about 0.65 mV of
       vtail, a 5.6 MHz step of the ring at 8.64 GHz/V and about 30 ps of feedback error.
     - Breaks the jitter and chatter budgets, false loss of lock
     - Corrections in lock run a trickle of 1.9 uA (0.05 mV/ns), a fifth of the hold current, so one
       loop delay of it moves vtail about 0.12 mV.
     - The vco bench's correction case at every corner (correction_mv, correction_mhz): 0.137 mV and
       1.16 MHz at tt and 0.142 mV and 1.00 MHz at ff in signoff sim runs /work/runs/s23/vco4_tt and
       vco4_ff, with the drift up; at ss the drift up found no correction. With the drift down at
       twice the trickle, now the bench's form, 0.138 mV and 1.17 MHz at tt and 0.095 mV and 0.58 MHz
       at ss and 0.142 mV and 1.00 MHz at ff (signoff sim runs /work/runs/s25/vcodown/tt, ss and
       ff), not yet read in CI (pending as review-DR32; failure note: Correction case short of the
       band's edge).
   * - DR33
     - A part whose offsets turn the window over ran both hold sources against each other.
     - Breaks the chatter budget on some parts
     - The pump pumps up only while both decisions read below and down only while both read above,
       and is idle otherwise, with its hold switch open whenever no source pumps.
     - amp_threshold's 20 seeds at tt, ss and ff (deadband_min_pct, 0.58, 1.08 and 0.40% in signoff
       sim runs /work/runs/phases/amp_threshold_tt, _ss and _ff, no band turned over), and the phases
       bench, which judges a part settled by vtail and amplitude alone.
   * - DR34
     - A wake re-armed the start mode and moved vtail 11 mV from its held level.
     - Breaks the relock budget
     - The start latch is cleared only while the new input arm is low, which the cold sequence
       drives, and after a wake the pump idles for its blanking.
     - The vco bench's standby case at every corner (wake_vtail_mv, wake_error_mhz; 0.38 mV and
       -12.5 MHz at tt, 0.26 mV and -18.0 MHz at ss, 0.14 mV and -7.1 MHz at ff in signoff sim runs
       /work/runs/s23/vco4_tt, vco4_ss and vco4_ff, with the ring asleep near its band's top edge)
       and the pump module's wake figures. Asleep at the bottom edge, as the bench now leaves it,
       the droop takes the ring below its band and wake_vtail_mv reads 1.13 and 1.21 mV at tt and ff,
       over the 1 mV budget (signoff sim runs /work/runs/s25/vcodown/tt and ff; pending as review-DR34; failure note: Wake
       from the band's bottom edge).
   * - DR35
     - The start slew times the loop delay (about 6 mV) is wider than the band, so the start always
       overshot and the hold slew took 40 to 70 ns to return at ss.
     - Blocks amplitude_seeds and the loop's trim at ss
     - A landing timer keeps the hold source on for about 50 ns at tt after the start slew ends, so
       the overshoot returns into the band before the trickle takes over, and the start mode hands
       over inside the band.
     - The vco bench's start figures at every corner (start_remainder_mv and start_settle_ns, under
       0.002 mV and 0 ns at tt, ss and ff in runs vco4_tt, vco4_ss and vco4_ff) and the phases bench's nominal
       part, which settled at ss in 84 ns (signoff sim run /work/runs/phases/phases2_ss); the loop's
       trim at ss is still refused (pending as review-DR35 and lock_corners).
   * - DR36
     - One CI run would reach about 580 CPU minutes with the benches still to be added.
     - CI refused on a smaller or busier machine
     - The benches cut by stimulus and start: the phases seeds start from the nominal part's settled
       state and end by count (at most three parts a seed, a seed still pumping then counted as
       unsettled), and the vco bench's new cases continue its start run.
     - cpu_s of every bench in one clean-clone CI log, tabled in the README: the clean-clone CI run of commit bef7c76 read 13700 CPU s (228 CPU minutes) and 37 minutes, within 240 and 45; the benches'
       shares are over at some corners (pending as vco-cpu, phases-cpu, loop-cpu and model-cpu).
   * - DR37
     - The loop deck started by uic with nodes at 0 V that shared charge with the filter, so vctrl
       fell 178 mV in 0.55 ns and the phase step landed in a re-acquisition.
     - The phase step response and the trim are not shown
     - Every deck of the two-run form starts with vctrl clamped to its preset until just before the
       pump's enable, the bias lines and the lift gate held for 3 ns, the varactor taps held at their
       divider levels for 12 ns with the gates free, the slow nodes at their settled levels, and the
       reference placed at the expected settled error with the input's own delay taken off.
     - loop_phase at every corner prints preset_dev_mv and pre_step_err_ps for both runs and ends
       with a named failure when either is over 2 mV or 5 ps; in signoff sim runs
       /work/runs/s32/loop3_tt, loop3_ss and loop3_ff (schematic) the settling runs start within
       0.69 mV and 3.21 ps and the ten-cycle runs within 0.59 mV and 0.39 ps. model_phase_step
       compares the model with both runs: 5.79, 12.51 and 7.83% at tt, ss and ff, against 20.

Findings before the loop model
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR38
     - The oscillator benches alone spent 232 CPU minutes in one CI run, because the benches' shares
       assumed three to twelve times the decks' measured speed.
     - CI over its time, refused on a smaller machine
     - Shares rebased on each deck's measured speed. The vco bench in CI keeps every band's ends and
       vmid with the amplitude loop running and the end bands' headroom, each deck started from its
       settled slow nodes. Its starts, chatter, pulls, correction, wake and pump module moved to
       ``make amplitude-dynamics``, outside CI.
     - cpu_s of every bench in the clean-clone CI log of commit bef7c76, tabled in the README: 13700
       CPU seconds with the faults' reruns (228 CPU minutes) and 37 minutes, within 240 and 45; the
       vco bench 612, 694 and 827 CPU s a corner (pending as vco-cpu at ff).
   * - DR39
     - The whole transistor loop at tt needs about 80 CPU minutes, over the specification's 30-minute
       rule, and was CI's longest path.
     - CI over its time
     - loop_phase runs the two-run form at every corner, tt included, and lock_typical is judged on its
       settling run. The whole transistor loop at tt is ``make lock``, outside CI.
     - loop_phase at tt, ss and ff in the clean-clone CI run of commit bef7c76: lock_err_ps 3.18, 1.93
       and 9.66 (lock_typical and lock_corners met), 1371, 1272 and 1341 CPU s; ``make lock`` at tt
       (3.19 ps, run /work/runs/s30/lock_tt) and at ratio 8 (1.46 ps, run /work/runs/s29/lock8_run),
       schematic, on earlier trees.
   * - DR40
     - At ss, 4 to 7 of 20 seeds held vtail within 25 to 50 mV of vdd, still pumping and about 3% under
       target.
     - Lock, relock and jitter at ss on a quarter of parts
     - DR13 on every seed: each seed's settled vtail at least 0.1 V below vdd and the ring's ceiling
       with vtail at vdd at least 1.2 times the target at ss, both printed by the phases bench.
     - The phases bench's vtail_margin_min_v and ceiling_pct at every corner (pending as
       vtail-margin-ss until the wider tail is built).
   * - DR41
     - The ff lock figure was mostly the pump's fixed charge at a pump code that the product never
       sets, because the loop bench took its code from the corner's passives.
     - lock_corners and phase_margin at ff
     - The loop benches take their pump code from the register table's generator. The pump's net
       charge per reference cycle at zero phase error is budgeted at 0.024 fC.
     - The pump bench's charge_fc at every corner and loop_phase's pump_code, read from the generated
       table.
   * - DR42
     - The model bench's list missed the pump's fixed charge, the amplitude pump's trickle, deadband
       and blanking, which set the settled error and the wake.
     - model_phase_step, relock
     - The model bench measures the net charge per cycle at the lock code and vctrl, the trickle
       slews, the deadband's edges and the blanking, and the model carries them.
     - The model bench at every corner, which writes them into the model's parameter file, with the
       pump's charge at ±1, ±30 and ±100 ps of phase error; loop_phase's model_phase_step runs the
       model on that file against both runs of its two-run form.
   * - DR43
     - The divider set to N = 8 divided by 8 and 7 in turn below about 3 GHz of input at every corner,
       so the loop at N = 8 locked the ring to 7.5 times the reference.
     - The 2.5 GHz end of the range, the band search at N = 8
     - Every ratio from 8 to 16 counts right from the lowest band's frequency at each corner to 1.1
       times the top band.
     - The divider bench at every corner, every ratio at its own frequency, at 1.2 GHz and at 1.1 times
       the top band: ratio_errors 0 at tt, ss and ff in the clean-clone CI run of commit b308108 (7 with
       the former prescaler, signoff sim run /work/runs/s29/divider/unmended2_tt); the whole transistor
       loop at ratio 8 locked with lock_err_ps 1.46 (``make lock RATIO=8``, run
       /work/runs/s29/lock8_run, schematic). The fix moved the prescaler's static input next to its
       dynamic node (failure note: Divider set to 8 divided by 8 and 7 at low input frequency).
