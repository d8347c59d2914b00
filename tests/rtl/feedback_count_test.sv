`timescale 1ps / 1fs

module feedback_count_test;

  localparam real REFERENCE_PS = 3200.0;

  logic reference = 1'b0;
  logic feedback = 1'b0;
  logic rst_n = 1'b1;
  logic [3:0] increment;

  `include "checks.svh"

  bit follow = 1'b0;
  bit free = 1'b0;
  real phase_ps = 0.0;
  real period_ps = REFERENCE_PS;

  feedback_count counter (.reference(reference), .feedback(feedback), .rst_n(rst_n), .increment(increment));

  always #(REFERENCE_PS / 2.0) reference = ~reference;

  // feedback locked to the reference at phase_ps, or free at period_ps
  always @(posedge reference)
    if (follow) begin
      feedback <= #(phase_ps) 1'b1;
      feedback <= #(phase_ps + REFERENCE_PS / 2.0) 1'b0;
    end

  initial
    forever
      if (free)
        #(period_ps / 2.0) feedback = ~feedback;
      else
        @(free);

  // sum of increments and count of cycles whose increment is not one
  task automatic count(input int cycles, output int total, output int off);
    total = 0;
    off = 0;
    repeat (cycles) begin
      @(posedge reference);
      #1;
      total += increment;
      if (increment != 4'd1)
        off++;
    end
  endtask

  int total, off, expected;

  initial begin
    rst_n = 1'b0;
    #(REFERENCE_PS * 2.2);
    rst_n = 1'b1;

    // stopped feedback counts nothing
    count(20, total, off);
    check(total == 0, $sformatf("no feedback, no count (%0d)", total));

    // locked feedback at any phase away from the falling edge counts one every cycle
    follow = 1'b1;
    for (int step = 0; step < 32; step++) begin
      phase_ps = 50.0 + 100.0 * step;
      count(8, total, off);
      count(100, total, off);
      check(off == 0 && total == 100, $sformatf("phase %0.0f ps: %0d cycles off one", phase_ps, off));
    end
    follow = 1'b0;
    #(REFERENCE_PS * 2.0);

    // free feedback: 1.1 GHz as in the top band's search, and 0.5% above the reference
    period_ps = 1.0e6 / 1100.0;
    free = 1'b1;
    count(8, total, off);
    count(960, total, off);
    expected = $rtoi(960.0 * REFERENCE_PS / period_ps + 0.5);
    check(total >= expected - 1 && total <= expected + 1, $sformatf("1.1 GHz: %0d in 960 cycles, %0d expected", total,
          expected));
    free = 1'b0;
    #(REFERENCE_PS * 2.0);
    period_ps = REFERENCE_PS / 1.005;
    free = 1'b1;
    count(8, total, off);
    count(800, total, off);
    check(total >= 803 && total <= 805, $sformatf("0.5%% fast: %0d in 800 cycles, 804 expected", total));
    free = 1'b0;

    $display("feedback_count_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "feedback_count_test failed");
    $finish(0);
  end

endmodule
