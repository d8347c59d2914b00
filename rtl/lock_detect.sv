module lock_detect #(
  parameter int unsigned QUALIFY_CYCLES = 64,
  parameter int unsigned WAKE_QUALIFY_CYCLES = 16,
  parameter int unsigned SKEW_LOSS_CYCLES = 16
) (
  input  logic       clock,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       after_wake,
  input  logic [3:0] increment,
  input  logic       skew,
  output logic       qualified,
  output logic       lol
);

  logic [6:0] matching;
  logic [4:0] skew_run;
  logic signed [1:0] slip;
  logic signed [5:0] slip_next;
  logic [6:0] needed;
  logic match;

  assign needed = after_wake ? 7'(WAKE_QUALIFY_CYCLES) : 7'(QUALIFY_CYCLES);
  assign match = increment == 4'd1 && !skew;

  // Once qualified, feedback edges and reference cycles are counted against each other from that
  // point on. A feedback edge that moves across a falling edge leaves them one apart, which is
  // allowed, so only a slip of two or more sets lol.
  assign slip_next = 6'(slip) + 6'(signed'({1'b0, increment})) - 6'sd1;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      matching <= '0;
      skew_run <= '0;
      slip <= '0;
      qualified <= 1'b0;
      lol <= 1'b0;
    end else if (!enable) begin
      matching <= '0;
      skew_run <= '0;
      slip <= '0;
      qualified <= 1'b0;
      lol <= 1'b0;
    end else if (!qualified) begin
      lol <= 1'b0;
      if (!match)
        matching <= '0;
      else if (matching + 7'd1 >= needed) begin
        matching <= '0;
        slip <= '0;
        skew_run <= '0;
        qualified <= 1'b1;
      end else
        matching <= matching + 7'd1;
    end else begin
      // loss of lock
      skew_run <= skew ? skew_run + 5'd1 : '0;
      slip <= 2'(slip_next);
      if (slip_next > 6'sd1 || slip_next < -6'sd1 || (skew && skew_run + 5'd1 >= 5'(SKEW_LOSS_CYCLES))) begin
        qualified <= 1'b0;
        lol <= 1'b1;
        slip <= '0;
        skew_run <= '0;
      end
    end

endmodule
