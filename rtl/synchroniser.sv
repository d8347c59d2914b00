module synchroniser #(
  parameter int unsigned WIDTH = 1
) (
  input  logic             clock,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] in,
  output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] first;

  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      first <= '0;
      out <= '0;
    end else begin
      first <= in;
      out <= first;
    end

endmodule
