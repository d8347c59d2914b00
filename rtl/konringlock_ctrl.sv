module konringlock_ctrl (
  input  logic       \ref ,
  input  logic       fb,
  input  logic       rst_n,
  input  logic       standby,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  input  logic       skew,
  input  logic       hi,
  input  logic       lo,
  output logic       bias_en,
  output logic       osc_en,
  output logic       arm,
  output logic       div_en,
  output logic       pump_en,
  output logic       preset,
  output logic       hold,
  output logic [3:0] band,
  output logic [4:0] icp,
  output logic [4:0] ratio,
  output logic [2:0] amp,
  output logic       locked
);

  // ref is a keyword of SystemVerilog, so the port is an escaped name and the blocks call it clock
  logic clock;
  assign clock = \ref ;

  // Reset is asserted asynchronously and released on the reference clock, two edges after rst_n
  // rises. The feedback counter takes the same release, which is safe because the divider, and with
  // it fb, is held until the search. The registers take rst_n directly, so that a write right after
  // reset is kept; each of them keeps its reset value across the release unless written.
  logic reset_n;

  reset_synchroniser reset_sync (
    .clock(clock),
    .rst_n(rst_n),
    .reset_n(reset_n)
  );

  logic [3:0] increment;
  logic skew_sync, hi_sync, lo_sync;
  logic band_force, start, ratio_write, bad_write;
  logic [3:0] forced_band, searched_band;
  logic sleep, restarted;
  logic [2:0] state;
  logic search_start, search_busy, search_done, step_up, step_down;
  logic lock_enable, after_wake, qualified, lol;
  logic cal_done, cal_fail, lol_seen;
  logic [7:0] status;

  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n)
      band <= '0;
    else
      band <= band_force ? forced_band : searched_band;
  assign status = {state, bad_write, cal_fail, cal_done, lol_seen, locked};

  feedback_count feedback_counter (
    .reference(clock),
    .feedback(fb),
    .rst_n(reset_n),
    .increment(increment)
  );

  synchroniser #(.WIDTH(3)) flag_sync (
    .clock(clock),
    .rst_n(reset_n),
    .in({skew, hi, lo}),
    .out({skew_sync, hi_sync, lo_sync})
  );

  konringlock_regs registers (
    .clock(clock),
    .rst_n(rst_n),
    .address(reg_addr),
    .write_data(reg_wdata),
    .write_enable(reg_we),
    .read_data(reg_rdata),
    .active_band(band),
    .status(status),
    .idle(state == 3'd0),
    .divide_ratio(ratio),
    .amp(amp),
    .icp(icp),
    .band_force(band_force),
    .forced_band(forced_band),
    .start(start),
    .ratio_write(ratio_write),
    .bad_write(bad_write)
  );

  standby_ctrl standby_control (
    .clock(clock),
    .rst_n(reset_n),
    .standby(standby),
    .waking(state == 3'd7),
    .sleep(sleep),
    .restarted(restarted)
  );

  sequencer sequence_control (
    .clock(clock),
    .rst_n(reset_n),
    .start(start),
    .ratio_write(ratio_write),
    .band_force(band_force),
    .sleep(sleep),
    .restarted(restarted),
    .search_busy(search_busy),
    .search_done(search_done),
    .qualified(qualified),
    .lol(lol),
    .hi(hi_sync),
    .lo(lo_sync),
    .state(state),
    .bias_en(bias_en),
    .osc_en(osc_en),
    .arm(arm),
    .div_en(div_en),
    .pump_en(pump_en),
    .preset(preset),
    .hold(hold),
    .locked(locked),
    .search_start(search_start),
    .step_up(step_up),
    .step_down(step_down),
    .lock_enable(lock_enable),
    .after_wake(after_wake),
    .cal_done(cal_done),
    .cal_fail(cal_fail),
    .lol_seen(lol_seen)
  );

  band_search search (
    .clock(clock),
    .rst_n(reset_n),
    .enable(state == 3'd3),
    .start(search_start),
    .step_up(step_up),
    .step_down(step_down),
    .increment(increment),
    .band(searched_band),
    .busy(search_busy),
    .done(search_done)
  );

  lock_detect lock_detector (
    .clock(clock),
    .rst_n(reset_n),
    .enable(lock_enable),
    .after_wake(after_wake),
    .increment(increment),
    .skew(skew_sync),
    .qualified(qualified),
    .lol(lol)
  );

endmodule
