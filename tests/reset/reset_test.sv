`timescale 1ps / 1fs

module reset_test;

  localparam real REFERENCE_PS = 3200.0;
  localparam real FEEDBACK_HALF_PS = 500.0;
  localparam int CHECKED_CYCLES = 64;
  localparam int STDERR = 32'h8000_0002;

  logic reference = 1'b0;
  logic fb = 1'b0;
  logic rst_n = 1'b1;
  logic standby = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic skew = 1'b0;
  logic hi = 1'b0;
  logic lo = 1'b0;
  logic [7:0] reg_rdata;
  logic bias_en, osc_en, arm, div_en, pump_en, preset, hold, locked;
  logic [3:0] band;
  logic [4:0] icp, ratio;
  logic [2:0] amp;

  integer seed = 30;
  integer draw;
  integer rare;
  int unknown = 0;
  int checks = 0;
  int since_release = CHECKED_CYCLES;
  bit follow = 1'b0;

  konringlock_ctrl dut (
    .\ref (reference), .fb(fb), .rst_n(rst_n), .standby(standby),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .skew(skew), .hi(hi), .lo(lo),
    .bias_en(bias_en), .osc_en(osc_en), .arm(arm), .div_en(div_en), .pump_en(pump_en),
    .preset(preset), .hold(hold), .band(band), .icp(icp), .ratio(ratio), .amp(amp), .locked(locked)
  );

  // Clocks: the reference at 312.5 MHz and the feedback at 1 GHz, never on a common edge. To reach
  // lock, standby and wake, the feedback follows the reference 200 ps late while follow is set.
  always #(REFERENCE_PS / 2.0) reference = ~reference;

  initial begin
    #137.0;
    forever
      if (follow) begin
        @(posedge reference);
        #200.0 fb = 1'b1;
        #(REFERENCE_PS / 2.0) fb = 1'b0;
      end else
        #(FEEDBACK_HALF_PS) fb = ~fb;
  end

  // random register traffic and flags a quarter period after each rising edge
  always @(posedge reference) begin
    #(REFERENCE_PS / 4.0);
    draw = $random(seed);
    reg_we = draw[4:0] == 5'd0;
    reg_addr = draw[6:4];
    reg_wdata = draw[15:8];
    // control writes start one time in sixteen and rarely force the band, so searches run through
    if (draw[6:4] == 3'd2) begin
      reg_wdata[0] = draw[19:16] == 4'd0;
      reg_wdata[1] = draw[19:16] == 4'd1;
    end
    skew = draw[20] && !follow;
    hi = draw[22:21] == 2'd0 && !follow;
    lo = draw[24:23] == 2'd0 && !follow;
    rare = $random(seed);
    if (rare[10:0] == 11'd0)
      standby = !standby;
  end

  // outputs and state bits
  wire [177:0] observed = {
    reg_rdata, bias_en, osc_en, arm, div_en, pump_en, preset, hold, band, icp, ratio, amp, locked,
    dut.sequence_control.state, dut.sequence_control.timer, dut.sequence_control.rail_run,
    dut.sequence_control.rail_high, dut.sequence_control.armed, dut.sequence_control.aligning,
    dut.sequence_control.retried, dut.sequence_control.stepped, dut.sequence_control.after_wake,
    dut.sequence_control.cal_done, dut.sequence_control.cal_fail, dut.sequence_control.lol_seen,
    dut.sequence_control.search_start, dut.sequence_control.step_up, dut.sequence_control.step_down,
    dut.sequence_control.lock_enable,
    dut.search.band, dut.search.busy, dut.search.done, dut.search.step, dut.search.position,
    dut.search.counting, dut.search.cycles, dut.search.count, dut.search.lower_count, dut.search.lower,
    dut.lock_detector.matching, dut.lock_detector.skew_run, dut.lock_detector.slip,
    dut.lock_detector.qualified, dut.lock_detector.lol,
    dut.feedback_counter.count, dut.feedback_counter.gray, dut.feedback_counter.first,
    dut.feedback_counter.sampled, dut.feedback_counter.previous, dut.feedback_counter.increment,
    dut.reset_sync.first, dut.reset_sync.reset_n,
    dut.standby_control.cycles, dut.standby_control.restarted, dut.standby_control.sleep,
    dut.standby_control.standby_sync.first, dut.flag_sync.first, dut.flag_sync.out,
    dut.registers.icp_force, dut.registers.band_force, dut.registers.forced_band,
    dut.registers.forced_icp, dut.registers.start, dut.registers.ratio_write, dut.registers.bad_write};

  function automatic int unknown_bits();
    unknown_bits = 0;
    for (int i = 0; i < $bits(observed); i++)
      if (observed[i] !== 1'b0 && observed[i] !== 1'b1)
        unknown_bits++;
  endfunction

  // checked while reset is held and over the first cycles after its release
  always @(posedge reference) begin
    #(REFERENCE_PS / 8.0);
    if (!rst_n || since_release < CHECKED_CYCLES) begin
      unknown = unknown + unknown_bits();
      checks++;
    end
    if (rst_n && since_release < CHECKED_CYCLES)
      since_release++;
  end

  task automatic reset_for(input real held_ps);
    $fdisplay(STDERR, "reset_test: reset asserted at %0.0f ps in state %0d, band %0d, standby %b", $realtime,
              dut.sequence_control.state, band, standby);
    rst_n = 1'b0;
    #(held_ps);
    rst_n = 1'b1;
    since_release = 0;
  endtask

  task automatic write_start();
    @(negedge reference);
    force reg_we = 1'b1;
    force reg_addr = 3'd2;
    force reg_wdata = 8'h01;
    @(negedge reference);
    release reg_we;
    release reg_addr;
    release reg_wdata;
  endtask

  // waits for a sequencer state, then for the given cycles and a part of one
  task automatic reset_in(input logic [2:0] state, input int cycles, input real part_ps, input real held_ps);
    int waited;
    waited = 0;
    while (dut.sequence_control.state !== state && waited < 2000) begin
      @(posedge reference);
      waited++;
    end
    repeat (cycles) @(posedge reference);
    #(part_ps);
    reset_for(held_ps);
  endtask

  localparam logic [2:0] SEARCH = 3'd3;
  localparam logic [2:0] LOCKING = 3'd4;
  localparam logic [2:0] LOCKED = 3'd5;
  localparam logic [2:0] STANDBY = 3'd6;
  localparam logic [2:0] WAKE = 3'd7;

  initial begin
    // power-on reset, then resets in the middle of the sequence, each after a start write
    #(REFERENCE_PS * 0.3);
    reset_for(REFERENCE_PS * 4.0);
    #(REFERENCE_PS * 3.0);
    write_start();
    reset_in(SEARCH, 21, 811.0, REFERENCE_PS * 3.0 + 377.0);
    #(REFERENCE_PS * 3.0);
    write_start();
    reset_in(LOCKING, 20, 1234.0, REFERENCE_PS * 1.0 + 59.0);
    #(REFERENCE_PS * 3.0);
    write_start();
    reset_in(LOCKING, 5, 0.0, REFERENCE_PS * 2.0);
    #(REFERENCE_PS * 3.0);
    write_start();
    while (dut.sequence_control.state !== LOCKING)
      @(posedge reference);
    force standby = 1'b1;
    reset_in(STANDBY, 9, 2001.0, REFERENCE_PS * 6.0);
    #(REFERENCE_PS * 3.0);
    release standby;
    force standby = 1'b0;
    follow = 1'b1;
    write_start();
    while (dut.sequence_control.state !== LOCKED)
      @(posedge reference);
    force standby = 1'b1;
    while (dut.sequence_control.state !== STANDBY)
      @(posedge reference);
    force standby = 1'b0;
    reset_in(WAKE, 7, 1600.0, REFERENCE_PS * 0.4);
    write_start();
    reset_in(LOCKED, 30, 400.0, REFERENCE_PS * 2.0);
    follow = 1'b0;
    release standby;
    #(REFERENCE_PS * 700.0 + 95.0);
    reset_for(REFERENCE_PS * 2.0);
    #(REFERENCE_PS * (CHECKED_CYCLES + 4));
    $fdisplay(STDERR, "reset_test: %0d bits checked at each of %0d reference cycles", $bits(observed), checks);
    $display("reset_unknown = %0d", unknown);
    $finish(0);
  end

endmodule
