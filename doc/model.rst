Loop model
==========

The loop model is an event-driven C++17 simulator of konringlock's phase-locked loop. It runs on the
blocks' measured figures at one corner, which the model bench writes as a parameter file, and on the
register block's pump table. ``make model`` builds ``build/model/konringlock-model`` from ``model/`` with
the standard library alone. Each source file holds one part of the loop.

Between two events every quantity of the loop has a closed form, so the model takes no time step.
Events are the reference and feedback edges, the PFD's reset, the end of its dead zone, the amplitude
comparator's decisions and the end of the amplitude pump's blanking. The ring edge that completes a
divider count, and vtail crossing an edge of the amplitude band, are found inside the interval to the
next event.

Sign convention
---------------

The phase error is the feedback edge's time less the reference edge's time, so a late feedback edge
gives a positive error and UP pulses. A positive charge or current raises vctrl and the ring's
frequency.

Blocks
------

Reference
   Rising edges at k T with T = 1 / reference_hz. Every edge from the step's index on is moved later
   by the phase step S. The step's time is the unmoved time of the first moved edge.

PFD
   Tri-state. The first edge raises its output, the second raises the other, and both fall
   ``pfd_reset_s`` after the second. The skew bit is set for the cycle when the two edges are more
   than ``pfd_skew_window_s`` apart. A lead shorter than ``pfd_dead_zone_s`` gives no charge. A longer
   one gives its whole charge, which reaches the filter at once when the dead zone ends.

Pump
   I_UP and I_DN are the measured currents at the code in use. While the pump is enabled each output
   passes its current while it conducts, and at every reset the charge

   .. math:: q_{reset} = q(e) - I_{lead}\, e - (I_{UP} - I_{DN})\, t_{reset}

   is placed on Cp, so that the cycle delivers exactly the charge q(e) of its phase error e. I_lead is
   I_UP when the feedback edge is late (e > 0) and I_DN when it is early. The charge a cycle is read
   from the pump's measured charge curve:

   .. math:: q(e) = q_{cycle} + \frac{I_{lead}}{I_{lead,m}}\, \Delta q_m(e)

   q_cycle is ``pump_charge_c``, the net charge at zero error. Δq_m is what the error adds to it,
   measured at the lock code m (``pump_error_charge_code``) at errors of ±1, ±30 and ±100 ps. Between
   these points and zero it is taken in straight lines, and beyond ±100 ps it goes on at the slope of
   the leading output's current at code m. The ratio of the leading output's currents scales the
   curve to the code in use. A lead that the dead zone dropped passes no current and adds nothing to
   q_cycle.

   The measured charge already holds whatever the enabled pump leaks, so ``pump_leak_a`` acts only
   while the pump is tri-stated. A type-II loop then settles at the error where q(e) is zero.

Filter
   R in series with Cz, and Cp across, from vctrl to ground. Under a constant current I the stored
   charge Q = Cp v_ctrl + Cz v_z grows as I t, and the difference u = v_ctrl - v_z relaxes towards
   I R Cz / (Cz + Cp) with τ = R Cz Cp / (Cz + Cp):

   .. math:: v_{ctrl}(t) = \frac{Q_0 + I t + C_z u(t)}{C_z + C_p}, \qquad
             u(t) = u_\infty + (u_0 - u_\infty)\, e^{-t/\tau}

   A charge q placed on vctrl raises it by q / Cp.

Oscillator
   The frequency is the band's tuning at vctrl plus vtail's pull:

   .. math:: f = f_B(v_{ctrl}) + k_{vtail} (v_{tail} - v_{tail,settled})

   f_B is the quadratic through the band's three measured points nearest N times reference_hz. The
   control's runs leave the lock point, so there f_B is that quadratic between the outer of the three
   points, straight with the end gains from there to 0.25 and 0.45 V, and flat beyond, where nothing is
   measured and the varactor's step has flattened. A band measured at 350 mV alone takes the shape of
   the nearest band with three points, scaled to its own frequency at 350 mV. Since
   vctrl is a constant plus a ramp plus one exponential between events, and vtail a ramp, the ring's
   phase, the integral of f, is written in closed form with terms in t, t², t³, e^(-t/τ),
   t e^(-t/τ) and e^(-2t/τ).

Divider
   The divider counts N ring cycles, and the feedback edge follows the ring edge that completes the
   count by ``divider_delay_s``.

Amplitude pump
   The amplitude is read from vtail's offset from its settled level. It is below the band under
   ``amp_band_low_v`` and above it over ``amp_band_high_v``, and the comparator's decision follows a
   crossing by ``amp_loop_delay_s``. vtail then moves at one of these slews.

   ================  =====================================  ==================================
   mode              below / inside / above                 left
   ================  =====================================  ==================================
   start (armed)     start slew up in all three             at the first decision above
   landing           hold slew up / droop / hold slew down  at the first decision inside
   trickle           trickle up / droop / trickle down      at standby or arm
   blanked           droop                                  after ``amp_blanking_s``
   held (standby)    droop                                  at wake, into blanked
   ================  =====================================  ==================================

Control
   The control logic's side is the abstract class ``Control`` in ``model/control.hpp``, called on both
   edges of the reference and of the feedback clock with the skew bit as the PFD last sampled it (clear
   while the pump is off), the vctrl monitor's flags and the feedback edge count. It returns the
   ratio, band, pump code and the enables of the table below. ``FixedControl`` returns fixed codes
   and drives the ``sweep`` and ``step`` calls. ``VerilatedControl`` drives the Verilated
   ``konringlock_ctrl`` (see Control runs).

   ==========  ===================================================================================
   output      effect in the model
   ==========  ===================================================================================
   osc_en      with bias_en, the ring runs. Off, it makes no edges and vtail is held.
   arm         the start latch is cleared while arm is low, so once the ring is on with arm high
               after arm was low, the amplitude pump runs its start mode. The ring is silent until
               vtail first reaches the band, so the start from vtail at 0 is the start-up time.
               Otherwise the ring restarts at once from the held vtail and the pump is blanked, as
               on a wake with arm kept high through standby.
   div_en      low holds the divider at a count of 0. It counts from the reference edge that
               raises div_en.
   pump_en     low tri-states the pump, whose leakage then reaches vctrl, and clears the PFD.
   preset      the preset's Thevenin source (``preset_v`` behind ``preset_r_ohm``) on vctrl.
   hold        vtail held with its droop, and the pump kept off the filter.
   ==========  ===================================================================================

   With the preset on, the two filter nodes decay to the preset's level with the network's two
   eigenvalues, so vctrl is a constant and two exponentials between events and the ring's phase stays
   closed-form. The pump pushes vctrl no further than 0 V and 0.7 V.

Accuracy
--------

The one numerical step is the search for the ring edge that completes a divider count, by Newton's
method inside a bracket, which stops when the edge moves by less than the edge tolerance
(1e-16 s, option ``--edge-tolerance``). A unit test runs the same step with the tolerance halved and
with 1e-19 s, and no reference edge's error moves by 0.01 ps. The filter's integration is checked
against its step response to 1e-9 relative, and the ring's phase against Simpson's rule to 1e-11.

Loop analysis
-------------

The ``sweep`` call analyses the linear loop

.. math:: L(s) = \frac{I_{cp} K_{vco} Z(s)}{N s}\, e^{-sT/2}, \qquad
          Z(s) = \frac{1 + s R C_z}{s (C_z + C_p)(1 + s R C_z C_p / (C_z + C_p))}

with Kvco in Hz/V and Icp the mean of I_UP and I_DN. The crossover is where \|L\| = 1, found by
bisection. The phase margin is 180 degrees plus the unwrapped phase of L there. The bandwidth is the
highest frequency at which \|L / (1 + L)\| is still at least 1/√2, peaking included, read from a grid
of 400 points a decade from 1 kHz to 100 GHz and refined by bisection. With the planned filter and
the half-period delay, a 5.4 MHz crossover gives 8.4 MHz and a 6.5 MHz crossover 10.4 MHz.

The step response of the event-driven loop differs from this linear loop over the first 20 ns after a
phase step. Each pulse's charge lands on Cp at once, where the linear loop spreads it over the period,
so on a 100 ps step the model's error is up to 8 ps smaller early on. Its overshoot is within 10% of
the linear loop's, and from 50 ns on the two agree within 1 ps.

Calls
-----

::

   konringlock-model sweep PARAMS TABLE
   konringlock-model step PARAMS TABLE --ratio N --band B --code C --vctrl V \
       --phase-step S --before K --settle T --out FILE.csv [--warmup W] [--edge-tolerance E]
   konringlock-model cold PARAMS TABLE [--ratio N] [--edge-tolerance E] [--trace PREFIX]
   konringlock-model relock PARAMS TABLE [--ratio N] [--edge-tolerance E] [--trace PREFIX]
   konringlock-model logic PARAMS TABLE [--edge-tolerance E]

For every ratio from 8 to 16, ``sweep`` picks the band that the band search picks (of the two bands
whose frequencies at 350 mV bracket N times reference_hz, the nearer), solves that band's quadratic
for the lock vctrl, and takes the local gain there, the table's code and the pump's mean current at
it. Its figures are printed only when every ratio has been analysed.

=========================  ===================================================
figure                     meaning
=========================  ===================================================
ratioN_band                band picked
ratioN_vctrl_v             lock vctrl (V)
ratioN_kvco_ghz_per_v      local gain at the lock vctrl
ratioN_code                table code for ratio and band
ratioN_icp_ua              mean of I_UP and I_DN at that code (µA)
ratioN_crossover_mhz       \|L\| = 1
ratioN_bw_mhz              closed-loop -3 dB bandwidth
ratioN_pm_deg              phase margin with the half-period delay
bw_min_mhz, bw_max_mhz     least and greatest bandwidth over the ratios
pm_min_deg                 least phase margin over the ratios
=========================  ===================================================

``step`` starts in lock at ratio N, band B and code C, with vctrl and Cz's node at the vctrl that gives
N times reference_hz (V is the guess), vtail at its settled level and the first feedback edge on the
first reference edge. It then runs W warm-up cycles (2048 unless ``--warmup`` is given), over which
the fixed charge, the leakage and the droop settle, so that the recorded cycles start from the
settled error. After K more reference cycles the reference moves by S seconds (positive is later),
and the run goes on for T seconds. The warm-up cycles are left out of the table and the figures. FILE.csv has the header ``edge_s,error_s`` and one row for each
reference edge: its time from the step and the nearest feedback edge's time less its own.

=====================  ==============================================================
figure                 meaning
=====================  ==============================================================
vctrl_v                lock vctrl found
lock_err_ps            largest \|error\| over the last 16 reference edges
settled_err_ps         mean error over the last 16 reference edges
before_step_err_ps     mean error over the last 16 reference edges before the step
step_peak_ps           largest \|error\| from the first moved edge on
=====================  ==============================================================

Control runs
------------

``make model`` Verilates ``rtl/konringlock_ctrl.sv`` and its blocks into ``build/verilated`` and links them
into the model. The Verilated control takes its inputs on each edge event of the loop: the reference's
rising and falling edges, the feedback's rising edge and its fall half a divided period later, the
skew bit, and hi and lo from vctrl against 0.43 and 0.27 V (``monitor_high_v`` and ``monitor_low_v``
when the parameter file gives them). Register writes are taken on the next reference rising edge. The
control's own pump table sets the pump code, so TABLE serves the logic cases' check of that code.

A run starts after power-up, with both filter nodes and vtail at 0 V. Reset is held for four
reference cycles, the ratio is written when it is not 16, and control.start is written. The cold lock
time runs from the reference edge that takes control.start to the edge on which locked is first read
high.

``cold`` runs ratios 8, 12 and 16 (or N) and prints ``cold_lock_nN_ns``, ``cold_locked_nN`` and
``cold_band_nN`` for each, and their worst as ``cold_lock_ns``. A ratio that has not locked 20 µs after
start prints 20000 ns, a lower bound, with ``cold_locked_nN = 0``. ``relock`` locks in the same way,
waits 1 µs, holds standby for 100 µs and prints the time from its release to locked as
``relock_nN_ns`` and ``relock_ns``. A relock counts only when locked fell in standby. ``--trace`` writes
one CSV row a reference edge to PREFIX_nN.csv (vctrl, Cz's node, vtail, the ring's frequency, the
codes, the status register and the enables).

``logic`` runs the logic bench's cases on one parameter file and prints ``case_NAME = 0`` for a case
that passed and ``= 1`` for one that failed, with the reason on stderr, and ``failures``, the count of
failed cases. A lock counts in a case only when, 1 µs after locked rose, the ring is within 0.1% of its
target and the last 16 edges within 50 ps, and cal_fail stayed clear.

=====================  =================================================================================
case                   what is checked
=====================  =================================================================================
cold_nN                lock at N = 8, 12, 15 and 16 within 10 µs, cal_done set, pump code from the table
top_n16_sS             the target S% (50, 70, 90) of a band step above band 14's vmid frequency at N = 16,
                       reached by moving reference_hz: lock
top_n15_s70            the same at 70% and N = 15
bottom_n8_sS           the same above band 0's vmid frequency at N = 8
cannot_lock            the target 1.3 times band 15's vmid frequency: cal_fail within 40 µs, locked never
                       set, and the pump off and the band kept after cal_fail
feedback_sweep         in lock, the feedback that the control counts swept from 0 to 0.45 of a period
                       late in 6 µs and on to 0.45 early in 12 µs, on raised-cosine legs, while the
                       PFD's inputs follow the loop: locked held and lol clear
two_count_slip         in lock, two divider counts without a feedback edge: lol, then relock from a preset
ratio_write            in lock at N = 8, ratio 16 written: locked falls, preset, lock at 16
standby_in_search      standby for 1 µs after 100 search cycles: preset again and lock after the wake
reset_in_search        reset after 100 search cycles: every output at its reset value, lock after start
frequency_error        in lock, the pump's charge cut off and the ring 0.5% fast: lol within 300 cycles
phase_XNof8            the divider's count at the release with pump enable preset to -6/8 to 6/8 of N, so
                       the first feedback edge lands that share of a period off: lock within one band of
                       the plain cold run's at N = 16, with vctrl between the monitor's thresholds
lock_timer             at N = 12, the target on the picked band's vmid frequency and the preset's level
                       lowered by a band step's vctrl, so the search ends a band high: at least one band
                       step with the pump on, lock, and no second search
ratio_write_7, _17     refused: the ratio register and output kept, bad_write set
unused_address         writes to 6, 7 and 5: 6 and 7 read 0, registers 0 to 5 unchanged
=====================  =================================================================================

The model bench's runs /work/runs/s32/params3/tt, ss and ff (``make model-params`` with the strong
preset, Cz of 17 pF and the pump's charge curve; block figures from the schematic, loop and control
from the model) read the following. The logic bench (signoff sim run /work/runs/s32/logic3) passed all
87 cases over the three parameter files, and the reset test read no unknown output.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
     - limit
   * - cold lock at N = 8, 12, 16 (ns)
     - 2205, 2320, 2259
     - 2410, 2522, 2285
     - 2093, 2096, 2112
     - 4000
   * - band in lock at N = 8, 12, 16
     - 7, 12, 14
     - 3, 10, 13
     - 8, 12, 14
     -
   * - relock after 100 µs of standby at N = 8, 12, 16 (ns)
     - 172, 156, 153
     - 156, 156, 159
     - 175, 156, 153
     - 500
   * - preset level (V), resistance from 0 V (kohm)
     - 0.350, 2.16
     - 0.330, 2.98
     - 0.370, 1.58
     -

Every search ends on the band that its own rule picks from the bands' frequencies at 350 mV. With the
former weak preset (about 50 kohm) vctrl was still between 0.17 and 0.30 V through the search, which
then ended a band high, and the rail step brought the band back (failure note: Cold search ends a band
high behind the weak vmid preset). Relock is mostly the control's own wait: 16 cycles of restart and 16
qualifying cycles.

.. image:: cold_lock.png

Parameter file
--------------

``name = value`` lines in SI units. A ``#`` starts a comment and blank lines are allowed. Every entry
is required, except the preset's, which only the control's runs need, and the monitor's.
``model/params_tt.txt``, ``params_ss.txt`` and ``params_ff.txt`` are the model bench's files of one run
at each corner, which the logic bench reads.

================================================  ==========================================================
name                                              meaning
================================================  ==========================================================
reference_hz                                      reference frequency (312.5e6)
filter_r_ohm, filter_cz_f, filter_cp_f            loop filter at the corner
pump_up_a_cK, pump_dn_a_cK                        UP and DN current at code K (0 to 31) at vmid
pump_charge_c                                     net charge a reference cycle at zero phase error, at the
                                                  lock code and vctrl
pump_error_charge_code                            the lock code, at which the charge curve is measured
pump_error_charge_late_Eps_c,                     net charge a cycle less pump_charge_c with the feedback
pump_error_charge_early_Eps_c                     edge E ps late or early (E = 1, 30 and 100), at the lock
                                                  code and vctrl; the 1 ps pair from the same four-cycle
                                                  run as pump_charge_c, the others from a three-cycle run
                                                  of their own with its own zero case
pump_leak_a                                       net current into vctrl with the pump tri-stated
pfd_reset_s                                       reset delay, the least UP and DN pulse
pfd_skew_window_s                                 phase error above which the skew bit is set
pfd_dead_zone_s                                   least phase error whose charge reaches the filter
divider_delay_s                                   ring edge to feedback edge
tuning_bB_vMMM_hz                                 ring frequency in band B at vctrl = MMM mV, vtail held at
                                                  its settled level; every band at 350 mV and at least
                                                  three points where a ratio locks
vtail_v                                           settled vtail
kvtail_hz_per_v                                   df/dvtail at the lock point
amp_band_low_v, amp_band_high_v                   vtail offsets at which the amplitude leaves the band
                                                  (negative, positive)
amp_trickle_up_v_per_s, amp_trickle_down_v_per_s  trickle slews
amp_hold_slew_v_per_s, amp_start_slew_v_per_s     hold and start slews
amp_loop_delay_s                                  detector and comparator delay
amp_blanking_s                                    pump idle time after a wake
vtail_droop_v_per_s                               held vtail droop (signed)
preset_v, preset_r_ohm                            the preset's level and its resistance from 0 V, from a dc
                                                  sweep of vctrl with preset high; needed by the control's
                                                  runs only
monitor_high_v, monitor_low_v                     vctrl monitor thresholds, optional
ring_lift_v, ring_cm_v, ring_outputs_v            the calibration run's settled lift gate, common mode
                                                  and mean output level; not read by the model, but by
                                                  loop_phase, whose whole deck starts from them
================================================  ==========================================================

The model bench writes a comment ``measured on sources and corner sha256 H``, where H is the sha256 of
the corner's header (models, temperature, supply, rscale, cscale, cwire), every block in ``spice/``,
every bench module and deck that the model bench reads (``bench/model.py`` and what it imports, a list
that a test checks against the imports) and the pump table. loop_phase computes the same from its own corner and the tree, and refuses a file whose H
differs, or that has none, naming the file and ``make model-params``.

The pump table (TABLE) holds ``code_nN_bB = C`` for every ratio from 8 to 16 and band from 0 to 15.

Pump table
----------

``python3 tools/pump_table.py`` (``make pump-table``) writes ``model/pump_table.txt`` and
``rtl/pump_table.svh``, a SystemVerilog function ``pump_code(ratio, band)``, from the vco bench's
tuning table at tt, ``model/tuning_tt.csv``. Its first comment line names the run that made it. Each
entry is

.. math:: I_{cp} = \frac{N \omega_c^2 (C_z + C_p)}{K_{vco} \sqrt{1 + C_z / C_p}}, \qquad
          \mathrm{code} = \mathrm{round}\!\left(\frac{I_{cp} - 4\ \mu A}{2\ \mu A}\right)

with ωc = 2π 5.4 MHz, Cz = 17 pF and Cp = 0.7 pF, the code clamped to 0 to 31 and halves rounded up.
Kvco is the local gain of band B at N times 312.5 MHz, from the quadratic through the band's three
running points nearest that frequency. A band that cannot reach the frequency within 0.25 to 0.45 V
takes the gain at the nearer end of the window. A silent point (empty frequency) is skipped, and a
band with fewer than three running points stops the generator. A unit test fails when the
committed outputs differ from a fresh generation.

Exit conditions
---------------

The model prints its figures and exits with 0 only when the run is complete. It exits with 1 and a
message that names the entry or option when

* a parameter or table entry is missing, is not a number, is unknown or is given twice, or a
  control's run lacks ``preset_r_ohm`` or ``preset_v``,
* a band's tuning does not rise with vctrl, or lacks its 350 mV point or three points where it locks,
* a table code is not a whole number from 0 to 31,
* a ratio lies outside 8 to 16 (``--ratio``), or a step's band or code outside its range,
* a lock vctrl lies outside 0.25 to 0.45 V (``ratioN_vctrl_v``),
* a pump current at a code in use or at ``pump_error_charge_code`` is not positive (``pump_up_a_cK``,
  ``pump_dn_a_cK``), or ``pump_error_charge_code`` is not a code from 0 to 31,
* the loop gain does not cross 1, the ring's frequency turns negative, or fewer than 16 reference
  edges have a feedback edge within half a period.

It exits with 2 and its usage when the call itself is malformed.
