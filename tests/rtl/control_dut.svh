// the control with its ports as variables, the reference clock and a register write, included in a test
// module that declares REFERENCE_PS
logic reference = 1'b0;
logic rst_n = 1'b1;
logic standby = 1'b0;
logic [2:0] reg_addr = '0;
logic [7:0] reg_wdata = '0;
logic reg_we = 1'b0;
logic [7:0] reg_rdata;
logic fb, skew, hi, lo;
logic bias_en, osc_en, arm, div_en, pump_en, preset, hold, locked;
logic [3:0] band;
logic [4:0] icp, ratio;
logic [2:0] amp;

konringlock_ctrl dut (
  .\ref (reference), .fb(fb), .rst_n(rst_n), .standby(standby),
  .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
  .skew(skew), .hi(hi), .lo(lo),
  .bias_en(bias_en), .osc_en(osc_en), .arm(arm), .div_en(div_en), .pump_en(pump_en),
  .preset(preset), .hold(hold), .band(band), .icp(icp), .ratio(ratio), .amp(amp), .locked(locked)
);

always #(REFERENCE_PS / 2.0) reference = ~reference;

task automatic write(input logic [2:0] address, input logic [7:0] data);
  @(negedge reference);
  reg_addr = address;
  reg_wdata = data;
  reg_we = 1'b1;
  @(negedge reference);
  reg_we = 1'b0;
endtask
