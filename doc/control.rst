Control logic
=============

The control is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``konringlock_ctrl``
at the top. Every state runs on the rising edges of the 312.5 MHz reference. The feedback clock only
advances a counter of its own, which the reference domain samples on its falling edges. The outputs
that reach the analog blocks are registered, so none of them glitches when the state changes.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Module
     - Function
   * - konringlock_ctrl
     - Top. Instantiates the blocks below and the synchronisers of standby, skew, hi and lo.
   * - konringlock_regs
     - Register map, and the pump code from the generated table ``rtl/pump_table.svh``.
   * - sequencer
     - Cold sequence, pump enable, rail flags, lock timer, reruns, standby and wake.
   * - band_search
     - Binary search on 24-cycle counts, then the nearest of two bands on 96-cycle counts.
   * - lock_detect
     - Lock qualification and loss of lock.
   * - standby_ctrl
     - Synchroniser of standby and the ring's restart wait after a wake.
   * - feedback_count
     - Free-running Gray counter on fb and its count of feedback edges in each reference period.
   * - synchroniser, reset_synchroniser
     - Two-flop synchronisers of the asynchronous inputs and of the reset's release.

Ports
-----

The reference port is the escaped name ``\ref`` because ``ref`` is a keyword of SystemVerilog.
Verilator names it ``ref`` in the model's class. The analog names match the digital ports of the
top-level netlist.

.. list-table::
   :header-rows: 1
   :widths: 14 8 8 70

   * - Port
     - Dir
     - Width
     - Function
   * - ref
     - in
     - 1
     - reference clock, 312.5 MHz
   * - fb
     - in
     - 1
     - divider output, up to about 1.1 GHz during the search
   * - rst_n
     - in
     - 1
     - asynchronous reset, active low
   * - standby
     - in
     - 1
     - asserted: stop and hold; deasserted: wake and relock
   * - reg_addr
     - in
     - 3
     - register address
   * - reg_wdata
     - in
     - 8
     - write data
   * - reg_we
     - in
     - 1
     - write enable, sampled on the reference's rising edge
   * - reg_rdata
     - out
     - 8
     - read data of reg_addr, combinational; an unused address reads 0
   * - skew, hi, lo
     - in
     - 1 each
     - pfd skew bit, vctrl above 0.43 V, vctrl below 0.27 V
   * - bias_en, osc_en, arm, div_en, pump_en, preset, hold
     - out
     - 1 each
     - enables of the analog blocks (table of states below)
   * - band
     - out
     - 4
     - band code, the search's band or the band register when band_force is set
   * - icp
     - out
     - 5
     - pump code, from the table for ratio and band or the icp register when icp_force is set
   * - ratio
     - out
     - 5
     - divide ratio
   * - amp
     - out
     - 3
     - amplitude target code
   * - locked
     - out
     - 1
     - lock qualified

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 24 8 48

   * - Address
     - Name
     - Bits
     - Reset
     - Function
   * - 0
     - ratio
     - 4:0
     - 16
     - A write of 8 to 16 is taken, clears bad_write and reruns the cold sequence. Any other value
       of the whole byte is refused, the old ratio is kept and bad_write is set.
   * - 1
     - amp
     - 2:0
     - 4
     - amplitude target code
   * - 2
     - control
     - 0 start, 1 band_force, 2 icp_force
     - 0
     - A write with start set clears lol and, when the sequencer is idle, starts the cold
       sequence. Start reads 1 until the sequencer has left the idle state.
   * - 3
     - band
     - 3:0
     - 0
     - band used while band_force is set; the search is then skipped and no band step is taken
   * - 4
     - icp
     - 4:0
     - 0
     - pump code used while icp_force is set
   * - 5
     - status
     - 0 locked, 1 lol, 2 cal_done, 3 cal_fail, 4 bad_write, 7:5 state
     - 0
     - Read only. lol stays set until a start is written, cal_fail until the next start.
       cal_done is set when lock is first qualified after a search and cleared by every rerun.

Writes to addresses 5, 6 and 7 are ignored, and 6 and 7 read 0. The pump code follows the table
for the ratio and the band in use on every cycle, so it is right after each band step. Its reset
value is the table's entry for ratio 16 in band 0.

Sequencer states
----------------

The state code is status bits 7:5.

.. list-table::
   :header-rows: 1
   :widths: 6 12 42 40

   * - Code
     - State
     - Outputs high
     - Leaves when
   * - 0
     - idle
     - none
     - start is pending and standby is low (to bias)
   * - 1
     - bias
     - bias_en
     - 32 cycles have passed (to start)
   * - 2
     - start
     - bias_en, osc_en, arm, preset
     - 48 + 96 cycles have passed (to search)
   * - 3
     - search
     - bias_en, osc_en, arm, preset, div_en (low in the last cycle)
     - the search is done and the divider has been held for one cycle (to locking)
   * - 4
     - locking
     - bias_en, osc_en, arm, div_en, pump_en
     - lock is qualified (to locked), or the lock timer expires (to start once, then to idle
       with cal_fail)
   * - 5
     - locked
     - as locking, and locked
     - lol or a ratio write (to start)
   * - 6
     - standby
     - bias_en, arm, hold
     - standby falls (to wake when cal_done is set, to bias otherwise)
   * - 7
     - wake
     - bias_en, osc_en, arm
     - the restart wait of 16 cycles has passed (to locking, with the short qualification)

Every state but idle goes to standby when the synchronised standby input is high. A ratio write
in start, search, locking, locked or wake reruns the cold sequence from the start state, where
vctrl is preset to vmid again. In bias and idle it only changes the register. In standby it clears
cal_done, so the wake runs the cold sequence.

Cycle figures
-------------

All figures are reference cycles of 3.2 ns. They are parameters of the modules.

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - Step
     - Cycles
     - Reason
   * - start written to bias_en
     - 1
     - the write is registered, then the sequencer leaves idle
   * - bias before the oscillator
     - 32
     - bias cell start-up
   * - vctrl preset, then amplitude wait
     - 48 + 96
     - From a discharged filter vctrl is not yet within 5 mV of vmid after 48 cycles. The preset
       stays on through the amplitude wait, and the search starts 144 cycles after it began. From
       oscillator enable to the first count the ring has 461 ns to start, against the 300 ns start
       budget of the amplitude loop (the start from vtail at 0 took 168 ns at tt in the schematic
       run /work/runs/s29/vco/dynamics_tt; ss and ff have not been run).
   * - each binary step of the search
     - 8 + 24
     - 8 cycles take the band through its output register, settle the ring on it and fill the
       feedback count's pipeline
   * - the nearest-of-two decision
     - 2 × (8 + 96)
     - the search's band and the band above it, each counted over 96 cycles
   * - search, div_en high
     - 338
     - the steps above and two cycles of handshake
   * - divider held before pump enable
     - 1
     - div_en is low for one cycle and rises on the edge that raises pump_en
   * - rail flag to band step
     - 2 + 32 + 2
     - two synchroniser cycles, 32 consecutive cycles of the same flag, one for the step and one
       for the band output's register
   * - lock timer
     - 375
     - 1.2 µs from pump enable, restarted at the band step, sized for settling at the slow
       corner plus qualification (0.8 µs and 0.2 µs in the cold lock budget)
   * - lock qualification
     - 64, 16 after a wake
     - consecutive cycles with one feedback edge and skew clear
   * - skew to lol
     - 16
     - consecutive cycles of skew after lock
   * - standby or wake to the outputs
     - 3
     - two synchroniser cycles and the registered outputs
   * - wake to pump enable
     - 16
     - ring restart from the held vtail, 51 ns against the 50 ns restart budget

From the start write to pump enable a cold sequence takes 1 + 32 + 144 + 339 = 516 cycles
(1.65 µs).

Band search
-----------

The search counts feedback edges over a window of W reference periods, whose target at the
programmed ratio is W. Its binary part starts at band 8 and, for each bit from the highest,
clears the bit when the 24-cycle count exceeds 24, since the ring then runs fast, and sets the
next bit. A count within one of 24 can be judged either way, so the binary result B and the band
above it are both counted over 96 cycles, and the one whose count is nearer 96 is taken. When B is
15 the second part is skipped. vctrl stays preset to vmid throughout, and the pump stays off.

Pump enable and rail flags
--------------------------

After the search the divider is held in reset for one cycle and released on the same edge that
enables the pump and ends the preset, so that the first pump pulses carry no phase error built up
during the search. A rail flag acts only after it has stayed set for 32 consecutive cycles, so the
phase transient that follows pump enable is not taken for a rail. The band is then stepped once
toward the flag: hi steps it up by one and lo down by one, since the frequency rises with vctrl and
with the band code. At either end of the ladder the band stays where it is. The lock timer
restarts at the step. When it expires without lock the cold
sequence runs once more from the preset, and when it expires again cal_fail is set and the
sequencer stops in idle with every enable low, without claiming lock.

Lock and loss of lock
---------------------

A cycle qualifies when exactly one feedback edge fell in its falling-edge-bounded period and the
synchronised skew bit is clear. Lock is qualified after 64 consecutive such cycles, or 16 after a
wake. From then on the feedback edges and the reference cycles are counted against each other. A
feedback edge that drifts across a falling edge leaves the two counts one apart, which is allowed,
and a difference of two or more sets lol. lol is also set after 16 consecutive cycles of skew,
which catches a steady frequency error that the counts see only after a long time. lol reruns the
cold sequence from the preset.

Standby and wake
----------------

In standby the pump is off, hold is high, the ring and the divider are stopped, and the band and
amplitude codes are kept. The bias stays enabled, and arm stays high, so the amplitude pump's start
latch stays set. On a wake after calibration osc_en rises with hold low and the ring restarts from the
held vtail without a start, and after the 16-cycle restart wait the divider is released and the pump enabled
on the same edge. A standby that arrives before cal_done is set leaves the band uncalibrated, so its
wake runs the cold sequence from bias.

Clock crossing and reset
------------------------

The feedback count crosses as a 4-bit Gray code, so a sample taken while it changes reads either
the old or the new value. It is sampled through two flip-flops on the reference's falling edges,
half a period away from where feedback edges sit in lock. The difference of two successive samples
is the number of feedback edges in one period, up to 15, which covers the 1.1 GHz feedback of the
top band against 3.5 edges a period. skew, hi, lo and standby pass through two-flop synchronisers on
the rising edge.

rst_n clears every flip-flop at once. The release reaches the sequencer, the search, the lock
detector and the feedback counter two rising edges after rst_n rises. The register block takes
rst_n directly, so that a write on the first edge after the release is kept, and a start written
then waits in its pending bit until the sequencer runs.

Checks and tests
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Target
     - What it runs
   * - make rtl-check
     - Yosys with read_slang (every slang warning an error), hierarchy, proc and synth, with
       ``check -assert`` before and after synthesis, no latch cell allowed, any Yosys warning
       an error, and no undefined constant in the synthesised netlist, which is how an undriven
       net appears. Then ``verilator --lint-only -Wall`` on the top.
   * - make rtl-test
     - Icarus tests in ``tests/rtl``: register bad input and reset values, lock detector
       counting, the feedback count across phases and frequencies, the band search at every
       ratio on four band ladders, and the sequences (cold lock, a feedback phase swept across the
       falling edge, lol, standby and wake, ratio writes, band step, cal_fail, forced band)
       around a behavioural ring and divider.
   * - make reset-test
     - Icarus reset test with random register traffic from a fixed seed, fb at 1 GHz and
       toggling flags. Reset is asserted in the search, locking, locked, standby, wake and idle
       states, and every output and state bit is checked for X or Z at each reference cycle while
       reset is held and for 64 cycles after its release. It prints ``reset_unknown = N``.

The sequence test's behavioural ring and divider stand in for the loop. The control's behaviour
around the loop model, with corner figures, is judged by the logic bench.
