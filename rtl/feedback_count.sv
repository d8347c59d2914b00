module feedback_count (
  input  logic       reference,
  input  logic       feedback,
  input  logic       rst_n,
  output logic [3:0] increment
);

  // The count crosses from the feedback clock as a free-running Gray code, so a sample taken while
  // it changes reads either the old or the new value. It is sampled twice on reference falling
  // edges, half a period away from where feedback edges sit in lock, and each rising edge takes the
  // difference of two successive samples, the feedback edges of one falling-edge-bounded period.
  logic [3:0] count;
  logic [3:0] gray;
  logic [3:0] first;
  logic [3:0] sampled;
  logic [3:0] current;
  logic [3:0] previous;

  // feedback domain
  always_ff @(posedge feedback or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray <= '0;
    end else begin
      count <= count + 4'd1;
      gray <= (count + 4'd1) ^ ((count + 4'd1) >> 1);
    end

  // two samples on falling edges
  always_ff @(negedge reference or negedge rst_n)
    if (!rst_n) begin
      first <= '0;
      sampled <= '0;
    end else begin
      first <= gray;
      sampled <= first;
    end

  // gray to binary
  assign current = sampled ^ (sampled >> 1) ^ (sampled >> 2) ^ (sampled >> 3);

  // edges since the previous sample
  always_ff @(posedge reference or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      increment <= '0;
    end else begin
      previous <= current;
      increment <= current - previous;
    end

endmodule
