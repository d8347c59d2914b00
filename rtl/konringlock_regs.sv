module konringlock_regs (
  input  logic       clock,
  input  logic       rst_n,
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  input  logic       write_enable,
  output logic [7:0] read_data,
  input  logic [3:0] active_band,
  input  logic [7:0] status,
  input  logic       idle,
  output logic [4:0] divide_ratio,
  output logic [2:0] amp,
  output logic [4:0] icp,
  output logic       band_force,
  output logic [3:0] forced_band,
  output logic       start,
  output logic       ratio_write,
  output logic       bad_write
);

  // The generated table names its arguments ratio and band like the top's ports. The lint reports
  // that as hiding although the scopes are separate, so the warning is waived for the include alone.
  /* verilator lint_off VARHIDDEN */
  `include "pump_table.svh"
  /* verilator lint_on VARHIDDEN */

  localparam logic [2:0] RATIO = 3'd0;
  localparam logic [2:0] AMP = 3'd1;
  localparam logic [2:0] CONTROL = 3'd2;
  localparam logic [2:0] BAND = 3'd3;
  localparam logic [2:0] ICP = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;

  logic icp_force;
  logic [4:0] forced_icp;
  logic ratio_valid;

  assign ratio_valid = write_data >= 8'd8 && write_data <= 8'd16;

  // writes
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n) begin
      divide_ratio <= 5'd16;
      amp <= 3'd4;
      band_force <= 1'b0;
      icp_force <= 1'b0;
      forced_band <= '0;
      forced_icp <= '0;
      start <= 1'b0;
      ratio_write <= 1'b0;
      bad_write <= 1'b0;
    end else begin
      // start stays pending while the sequencer is idle, and clears once it has left
      start <= (start && idle) || (write_enable && address == CONTROL && write_data[0]);
      ratio_write <= write_enable && address == RATIO && ratio_valid;
      if (write_enable)
        case (address)
          RATIO:
            if (ratio_valid) begin
              divide_ratio <= write_data[4:0];
              bad_write <= 1'b0;
            end else
              bad_write <= 1'b1;
          AMP:
            amp <= write_data[2:0];
          CONTROL: begin
            band_force <= write_data[1];
            icp_force <= write_data[2];
          end
          BAND:
            forced_band <= write_data[3:0];
          ICP:
            forced_icp <= write_data[4:0];
          default: ;
        endcase
    end

  // pump code of the band in use, reset to the reset ratio's entry for band 0
  always_ff @(posedge clock or negedge rst_n)
    if (!rst_n)
      icp <= pump_code(5'd16, 4'd0);
    else
      icp <= icp_force ? forced_icp : pump_code(divide_ratio, active_band);

  // reads
  always_comb
    case (address)
      RATIO: read_data = {3'b0, divide_ratio};
      AMP: read_data = {5'b0, amp};
      CONTROL: read_data = {5'b0, icp_force, band_force, start};
      BAND: read_data = {4'b0, forced_band};
      ICP: read_data = {3'b0, forced_icp};
      STATUS: read_data = status;
      default: read_data = '0;
    endcase

endmodule
