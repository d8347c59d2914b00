module band_search #(
  parameter int unsigned SETTLE_CYCLES = 8,
  parameter int unsigned COARSE_CYCLES = 24,
  parameter int unsigned FINE_CYCLES = 96
) (
  input  logic       clock,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       start,
  input  logic       step_up,
  input  logic       step_down,
  input  logic [3:0] increment,
  output logic [3:0] band,
  output logic       busy,
  output logic       done
);

  localparam logic [1:0] COARSE = 2'd0;
  localparam logic [1:0] FINE_LOWER = 2'd1;
  localparam logic [1:0] FINE_UPPER = 2'd2;

  logic [1:0] step;
  logic [1:0] position;
  logic counting;
  logic [6:0] cycles;
  logic [10:0] count;
  logic [10:0] lower_count;
  logic [3:0] lower;
  logic [10:0] total;
  logic [10:0] target;
  logic [6:0] window;
  logic [3:0] decided;

  assign window = step == COARSE ? 7'(COARSE_CYCLES) : 7'(FINE_CYCLES);
  assign target = 11'(window);
  assign total = count + 11'(increment);

  function automatic logic [10:0] distance(input logic [10:0] counted, input logic [10:0] expected);
    distance = counted > expected ? counted - expected : expected - counted;
  endfunction

  // binary decision: a count above the target means the ring runs fast, so the bit is cleared
  always_comb begin
    decided = band;
    if (total > target)
      decided[position] = 1'b0;
  end

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      band <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      step <= COARSE;
      position <= 2'd3;
      counting <= 1'b0;
      cycles <= '0;
      count <= '0;
      lower_count <= '0;
      lower <= '0;
    end else if (busy && !enable) begin
      // search stopped by a standby or a rerun
      busy <= 1'b0;
      counting <= 1'b0;
      cycles <= '0;
    end else if (!busy) begin
      done <= 1'b0;
      if (start) begin
        band <= 4'b1000;
        busy <= 1'b1;
        step <= COARSE;
        position <= 2'd3;
        counting <= 1'b0;
        cycles <= '0;
      end else if (step_up && band != 4'd15)
        band <= band + 4'd1;
      else if (step_down && band != 4'd0)
        band <= band - 4'd1;
    end else if (!counting) begin
      // settling after a band change
      if (cycles == 7'(SETTLE_CYCLES - 1)) begin
        counting <= 1'b1;
        cycles <= '0;
        count <= '0;
      end else
        cycles <= cycles + 7'd1;
    end else if (cycles != window - 7'd1) begin
      cycles <= cycles + 7'd1;
      count <= total;
    end else begin
      // end of a count window
      counting <= 1'b0;
      cycles <= '0;
      case (step)
        COARSE:
          if (position != 2'd0) begin
            band <= decided | (4'b0001 << (position - 2'd1));
            position <= position - 2'd1;
          end else if (decided == 4'd15) begin
            band <= decided;
            busy <= 1'b0;
            done <= 1'b1;
          end else begin
            band <= decided;
            lower <= decided;
            step <= FINE_LOWER;
          end
        FINE_LOWER: begin
          lower_count <= total;
          band <= lower + 4'd1;
          step <= FINE_UPPER;
        end
        default: begin
          band <= distance(total, target) < distance(lower_count, target) ? lower + 4'd1 : lower;
          busy <= 1'b0;
          done <= 1'b1;
        end
      endcase
    end

endmodule
