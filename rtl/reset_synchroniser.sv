module reset_synchroniser (
  input  logic clock,
  input  logic rst_n,
  output logic reset_n
);

  logic first;

  // asserted at once, released on the second rising edge after rst_n rises
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      first <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      first <= 1'b1;
      reset_n <= first;
    end

endmodule
