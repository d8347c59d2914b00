module standby_ctrl #(
  parameter int unsigned RESTART_CYCLES = 16
) (
  input  logic clock,
  input  logic rst_n,
  input  logic standby,
  input  logic waking,
  output logic sleep,
  output logic restarted
);

  logic [4:0] cycles;

  synchroniser #(.WIDTH(1)) standby_sync (
    .clock(clock),
    .rst_n(rst_n),
    .in(standby),
    .out(sleep)
  );

  // restart wait of the ring from its held tail, with the pump and divider still off
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      cycles <= '0;
      restarted <= 1'b0;
    end else if (!waking || sleep || restarted) begin
      cycles <= '0;
      restarted <= 1'b0;
    end else if (cycles == 5'(RESTART_CYCLES - 2)) begin
      restarted <= 1'b1;
    end else
      cycles <= cycles + 5'd1;

endmodule
