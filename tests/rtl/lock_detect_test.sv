`timescale 1ps / 1fs

module lock_detect_test;

  localparam real REFERENCE_PS = 3200.0;

  logic clock = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b0;
  logic after_wake = 1'b0;
  logic [3:0] increment = 4'd1;
  logic skew = 1'b0;
  logic qualified, lol;

  `include "checks.svh"

  int losses = 0;

  lock_detect detector (
    .clock(clock), .rst_n(rst_n), .enable(enable), .after_wake(after_wake),
    .increment(increment), .skew(skew), .qualified(qualified), .lol(lol)
  );

  always #(REFERENCE_PS / 2.0) clock = ~clock;

  always @(posedge clock)
    if (lol)
      losses <= losses + 1;

  // one enabled reference cycle with the given count and skew, inputs changed away from the rising edge
  task automatic cycle(input logic [3:0] count, input logic skewed);
    @(negedge clock);
    enable = 1'b1;
    increment = count;
    skew = skewed;
    @(posedge clock);
    #1;
  endtask

  // cycles of matching count and clear skew until qualified, or the limit
  task automatic qualify(input int limit, output int cycles);
    cycles = 0;
    while (!qualified && cycles < limit) begin
      cycle(4'd1, 1'b0);
      cycles++;
    end
  endtask

  task automatic start_over();
    @(negedge clock);
    enable = 1'b0;
    @(posedge clock);
    #1;
  endtask

  int cycles;

  initial begin
    rst_n = 1'b0;
    #(REFERENCE_PS * 2.2);
    rst_n = 1'b1;

    // 64 cycles to qualify, 16 after a wake
    start_over();
    qualify(200, cycles);
    check(qualified && cycles == 64, $sformatf("qualified after 64 matching cycles (%0d)", cycles));
    after_wake = 1'b1;
    start_over();
    qualify(200, cycles);
    check(qualified && cycles == 16, $sformatf("qualified after 16 cycles on a wake (%0d)", cycles));
    after_wake = 1'b0;

    // a count or skew miss restarts qualification
    start_over();
    repeat (63) cycle(4'd1, 1'b0);
    cycle(4'd2, 1'b0);
    qualify(200, cycles);
    check(cycles == 64, $sformatf("count of 2 at cycle 64 restarts (%0d more)", cycles));
    start_over();
    repeat (40) cycle(4'd1, 1'b0);
    cycle(4'd0, 1'b0);
    qualify(200, cycles);
    check(cycles == 64, $sformatf("count of 0 restarts (%0d more)", cycles));
    start_over();
    repeat (63) cycle(4'd1, 1'b0);
    cycle(4'd1, 1'b1);
    qualify(200, cycles);
    check(cycles == 64, $sformatf("skew restarts (%0d more)", cycles));
    check(losses == 0, "no lol before lock");

    // once qualified, an edge across the window's bound leaves one count and keeps lock
    cycle(4'd2, 1'b0);
    repeat (100) cycle(4'd1, 1'b0);
    cycle(4'd0, 1'b0);
    cycle(4'd0, 1'b0);
    cycle(4'd2, 1'b0);
    repeat (10) cycle(4'd1, 1'b0);
    check(qualified && losses == 0, "slips of one either way keep lock");

    // two counts ahead or behind set lol
    cycle(4'd2, 1'b0);
    repeat (30) cycle(4'd1, 1'b0);
    cycle(4'd2, 1'b0);
    check(!qualified && lol, "two counts ahead set lol");
    qualify(200, cycles);
    cycle(4'd0, 1'b0);
    repeat (30) cycle(4'd1, 1'b0);
    cycle(4'd0, 1'b0);
    check(!qualified && lol, "two counts behind set lol");
    qualify(200, cycles);
    cycle(4'd3, 1'b0);
    check(!qualified && lol, "a count of three sets lol");

    // 16 consecutive cycles of skew set lol, 15 do not
    qualify(200, cycles);
    repeat (15) cycle(4'd1, 1'b1);
    cycle(4'd1, 1'b0);
    repeat (15) cycle(4'd1, 1'b1);
    cycle(4'd1, 1'b0);
    check(qualified && losses == 3, "15 cycles of skew keep lock");
    repeat (16) cycle(4'd1, 1'b1);
    check(!qualified && lol, "16 cycles of skew set lol");
    cycle(4'd1, 1'b0);
    check(!lol && losses == 4, "lol lasts one cycle, four in all");

    // enable low clears the detector
    qualify(200, cycles);
    start_over();
    check(!qualified && losses == 4, "enable low clears lock without lol");

    $display("lock_detect_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "lock_detect_test failed");
    $finish(0);
  end

endmodule
