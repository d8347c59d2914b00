`timescale 1ps / 1fs

`include "wait_for.svh"

module sequence_test;

  localparam real REFERENCE_PS = 3200.0;

  `include "control_dut.svh"
  `include "checks.svh"

  int cycle = 0;
  int ever_locked = 0;
  int losses = 0;

  ring_plant plant (
    .reference(reference), .osc_en(osc_en), .div_en(div_en), .pump_en(pump_en), .band(band),
    .ratio(ratio), .fb(fb), .skew(skew), .hi(hi), .lo(lo)
  );

  always @(posedge reference) begin
    cycle <= cycle + 1;
    if (locked)
      ever_locked <= 1;
    if (dut.lol)
      losses <= losses + 1;
  end

  function automatic logic [2:0] state_code();
    state_code = dut.status[7:5];
  endfunction

  task automatic restart();
    rst_n = 1'b0;
    #(REFERENCE_PS * 2.3);
    rst_n = 1'b1;
    ever_locked = 0;
    repeat (2) @(posedge reference);
  endtask

  // the band whose frequency at vmid is nearest the target
  function automatic int nearest_band(input int divide_ratio);
    real target, best;
    nearest_band = 0;
    target = divide_ratio * 0.3125;
    best = 1.0e9;
    for (int code = 0; code < 16; code++)
      if ((plant.band_ghz(4'(code)) - target) ** 2 < best) begin
        best = (plant.band_ghz(4'(code)) - target) ** 2;
        nearest_band = code;
      end
  endfunction

  int cycles, total;
  logic [3:0] band_before;

  initial begin
    restart();

    // cold sequence at the reset ratio of 16
    write(3'd2, 8'h01);
    `WAIT_FOR(bias_en, 1'b1, 8)
    check(bias_en && !osc_en && state_code() == 3'd1, "bias enabled alone after start");
    `WAIT_FOR(osc_en, 1'b1, 100)
    check(cycles == 32, $sformatf("bias for 32 cycles before the oscillator (%0d)", cycles));
    check(arm && preset && !div_en && !pump_en && state_code() == 3'd2, "oscillator starts armed with preset");
    `WAIT_FOR(div_en, 1'b1, 400)
    check(cycles == 144, $sformatf("preset and amplitude wait of 144 cycles (%0d)", cycles));
    check(preset && !pump_en && state_code() == 3'd3, "search with preset held and the pump off");
    `WAIT_FOR(div_en, 1'b0, 400)
    check(cycles == 338, $sformatf("search of 338 cycles (%0d)", cycles));
    @(posedge reference);
    #1;
    check(div_en && pump_en && !preset && state_code() == 3'd4, "divider released on the pump's edge");
    check(band == 4'(nearest_band(16)), $sformatf("band %0d nearest to 5 GHz (%0d)", nearest_band(16), band));
    check(icp == dut.registers.pump_code(5'd16, band), "pump code from the table");
    `WAIT_FOR(locked, 1'b1, 400)
    check(locked && state_code() == 3'd5 && dut.cal_done, "locked and calibrated");
    check(cycles >= plant.settle_cycles + 64, $sformatf("qualified over 64 cycles (%0d)", cycles));

    // one slip is allowed, two set lol
    plant.slips = 1;
    repeat (200) @(posedge reference);
    check(locked, "one slipped feedback edge keeps lock");
    plant.slips = 2;
    `WAIT_FOR(preset, 1'b1, 100)
    check(preset && !locked && state_code() == 3'd2 && dut.lol_seen, "two slipped edges rerun from the preset");
    `WAIT_FOR(locked, 1'b1, 1200)
    check(locked, "relocked after lol");

    // feedback swept late across the falling edge and back keeps lock
    total = losses;
    for (int step = 0; step < 50; step++) begin
      plant.phase_ps = 200.0 + 58.0 * step;
      repeat (4) @(posedge reference);
    end
    for (int step = 50; step >= 0; step--) begin
      plant.phase_ps = 200.0 + 58.0 * step;
      repeat (4) @(posedge reference);
    end
    #1;
    check(locked && losses == total, "feedback swept across the falling edge keeps lock");

    // skew held for 16 cycles sets lol
    plant.force_skew = 1;
    repeat (15 + 2) @(posedge reference);
    #1;
    check(locked, "15 cycles of skew keep lock");
    `WAIT_FOR(preset, 1'b1, 10)
    check(preset && !locked, "16 cycles of skew set lol");
    plant.force_skew = 0;
    `WAIT_FOR(locked, 1'b1, 1200)

    // standby and wake
    band_before = band;
    standby = 1'b1;
    `WAIT_FOR(hold, 1'b1, 10)
    check(hold && !osc_en && !pump_en && !div_en && arm && !locked && state_code() == 3'd6,
          "standby stops and holds, arm kept");
    repeat (50) @(posedge reference);
    check(band == band_before && amp == 3'd4, "standby keeps band and amplitude");
    plant.settle_cycles = 4;
    standby = 1'b0;
    `WAIT_FOR(osc_en, 1'b1, 10)
    check(osc_en && arm && !hold && !pump_en && !div_en && state_code() == 3'd7,
          "wake restarts the ring with arm kept high");
    `WAIT_FOR(pump_en, 1'b1, 40)
    check(cycles == 16 && div_en, $sformatf("pump and divider 16 cycles after wake, on one edge (%0d)", cycles));
    `WAIT_FOR(locked, 1'b1, 100)
    check(locked && cycles >= 16 && cycles < 40, $sformatf("locked 16 qualified cycles after wake (%0d)", cycles));
    plant.settle_cycles = 120;

    // a ratio write in lock reruns the cold sequence at the new ratio
    write(3'd0, 8'd8);
    `WAIT_FOR(preset, 1'b1, 10)
    check(preset && !pump_en && state_code() == 3'd2, "ratio write reruns from the preset");
    `WAIT_FOR(locked, 1'b1, 1500)
    check(locked && band == 4'(nearest_band(8)), $sformatf("locked at ratio 8 in band %0d (%0d)",
          nearest_band(8), band));

    // a ratio write during the search starts it again from the preset
    write(3'd0, 8'd14);
    `WAIT_FOR(div_en, 1'b0, 10)
    `WAIT_FOR(div_en, 1'b1, 400)
    repeat (100) @(posedge reference);
    check(state_code() == 3'd3, "searching at ratio 14");
    write(3'd0, 8'd10);
    `WAIT_FOR(div_en, 1'b0, 10)
    `WAIT_FOR(div_en, 1'b1, 400)
    `WAIT_FOR(div_en, 1'b0, 400)
    check(cycles == 338, $sformatf("a search after a ratio write runs in full (%0d)", cycles));
    `WAIT_FOR(locked, 1'b1, 1500)
    check(locked && band == 4'(nearest_band(10)), $sformatf("locked at ratio 10 in band %0d (%0d)", nearest_band(10),
          band));

    // standby before calibration ends reruns the cold sequence on wake
    write(3'd0, 8'd12);
    `WAIT_FOR(div_en, 1'b0, 10)
    `WAIT_FOR(div_en, 1'b1, 400)
    repeat (40) @(posedge reference);
    standby = 1'b1;
    `WAIT_FOR(hold, 1'b1, 10)
    check(hold && state_code() == 3'd6, "standby during the search");
    repeat (20) @(posedge reference);
    standby = 1'b0;
    `WAIT_FOR(bias_en, 1'b1, 10)
    `WAIT_FOR(osc_en, 1'b1, 100)
    check(arm && preset && state_code() == 3'd2, "wake before calibration runs the cold sequence");
    `WAIT_FOR(div_en, 1'b1, 400)
    `WAIT_FOR(div_en, 1'b0, 400)
    check(cycles == 338, $sformatf("the interrupted search runs again in full (%0d)", cycles));
    `WAIT_FOR(locked, 1'b1, 1500)
    check(locked && band == 4'(nearest_band(12)), "locked at ratio 12 after the cold wake");

    // the loop centres a band 6% above its frequency at vmid, so the search's band rails low and steps down
    restart();
    plant.lock_shift = 0.06;
    write(3'd2, 8'h01);
    `WAIT_FOR(pump_en, 1'b1, 600)
    band_before = band;
    `WAIT_FOR(lo, 1'b1, 400)
    total = 0;
    while (band == band_before && total < 200) begin
      @(posedge reference);
      #1;
      total++;
    end
    check(band == band_before - 4'd1, $sformatf("rail low steps the band down once (%0d to %0d)", band_before, band));
    check(total == 2 + 32 + 2, $sformatf("band step after the synchroniser, 32 flag cycles, the step and the band (%0d)",
          total));
    `WAIT_FOR(locked, 1'b1, 400)
    check(locked, "locked after the band step");
    plant.lock_shift = 0.0;

    // a band that cannot lock: one more search, then cal_fail without lock
    restart();
    plant.fine = 0.005;
    write(3'd0, 8'd13);
    write(3'd2, 8'h01);
    `WAIT_FOR(pump_en, 1'b1, 600)
    `WAIT_FOR(pump_en, 1'b0, 1000)
    check(preset && state_code() == 3'd2, "lock timer runs one more search");
    `WAIT_FOR(pump_en, 1'b1, 600)
    `WAIT_FOR(bias_en, 1'b0, 1000)
    check(dut.cal_fail && !bias_en && state_code() == 3'd0 && ever_locked == 0, "cal_fail, stopped, never locked");
    write(3'd5, 8'hff);
    @(negedge reference);
    reg_addr = 3'd5;
    #1;
    check(reg_rdata == 8'b000_0_1_0_0_0, $sformatf("status reads cal_fail alone (%b)", reg_rdata));
    plant.fine = 0.05;

    // a forced band skips the search
    restart();
    write(3'd3, 8'd5);
    write(3'd2, 8'h03);
    `WAIT_FOR(div_en, 1'b1, 400)
    `WAIT_FOR(pump_en, 1'b1, 10)
    check(pump_en && band == 4'd5 && cycles == 2, $sformatf("forced band 5 without a search (%0d)", cycles));

    $display("sequence_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "sequence_test failed");
    $finish(0);
  end

  initial begin
    #(REFERENCE_PS * 30000);
    $fatal(1, "sequence_test: out of time");
  end

endmodule
