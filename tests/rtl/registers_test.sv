`timescale 1ps / 1fs

module registers_test;

  localparam real REFERENCE_PS = 3200.0;

  `include "control_dut.svh"
  `include "checks.svh"

  initial begin
    fb = 1'b0;
    {skew, hi, lo} = 3'b000;
  end

  always #(490.0) fb = ~fb;

  // a write and one more cycle, after which the register reads back
  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    write(address, data);
    @(negedge reference);
  endtask

  // read data follows the address without a clock
  logic [7:0] data;

  task automatic read(input logic [2:0] address);
    reg_addr = address;
    #1;
    data = reg_rdata;
  endtask

  task automatic expect_read(input logic [2:0] address, input logic [7:0] value, input string name);
    read(address);
    check(data === value, $sformatf("%s: address %0d reads %0d, %0d expected", name, address, data, value));
  endtask

  task automatic expect_reset_state(input string name, input logic [4:0] pump_code);
    check({bias_en, osc_en, arm, div_en, pump_en, preset, hold, locked} === 8'b0,
          $sformatf("%s: enables and locked low", name));
    check(ratio === 5'd16 && amp === 3'd4 && band === 4'd0 && icp === pump_code,
          $sformatf("%s: ratio %0d, amp %0d, band %0d, icp %0d", name, ratio, amp, band, icp));
    for (int address = 0; address < 8; address++)
      expect_read(3'(address), address == 0 ? 8'd16 : address == 1 ? 8'd4 : 8'd0, name);
  endtask

  logic [7:0] refused[6] = '{8'd7, 8'd17, 8'd0, 8'd31, 8'd40, 8'd255};

  initial begin
    #(REFERENCE_PS * 0.3);
    rst_n = 1'b0;
    #(REFERENCE_PS * 0.2);
    expect_reset_state("reset", 5'd31);
    #(REFERENCE_PS * 3.0);
    rst_n = 1'b1;
    repeat (2) @(posedge reference);
    #1;
    check(icp === 5'd31, $sformatf("pump code of ratio 16 in band 0 (%0d)", icp));

    // status, 6 and 7 take no writes
    write_register(3'd5, 8'hff);
    write_register(3'd6, 8'hff);
    write_register(3'd7, 8'h5a);
    expect_reset_state("writes to 5, 6 and 7", 5'd31);

    // out-of-range ratios are refused
    foreach (refused[k]) begin
      write_register(3'd0, refused[k]);
      check(ratio === 5'd16, $sformatf("ratio %0d refused, 16 kept", refused[k]));
      expect_read(3'd0, 8'd16, $sformatf("ratio %0d refused", refused[k]));
      expect_read(3'd5, 8'h10, $sformatf("ratio %0d sets bad_write", refused[k]));
      check(!bias_en, $sformatf("ratio %0d starts nothing", refused[k]));
    end

    // every ratio in range is taken and clears bad_write
    for (int value = 8; value <= 16; value++) begin
      write_register(3'd0, 8'(value));
      check(ratio === 5'(value), $sformatf("ratio %0d taken", value));
      expect_read(3'd0, 8'(value), $sformatf("ratio %0d taken", value));
      expect_read(3'd5, 8'h00, $sformatf("ratio %0d clears bad_write", value));
      @(negedge reference);
      check(icp === dut.registers.pump_code(5'(value), 4'd0), $sformatf("pump code follows ratio %0d", value));
    end
    write_register(3'd0, 8'd7);
    write_register(3'd0, 8'd12);
    check(ratio === 5'd12, "a good ratio after a refused one is taken");
    expect_read(3'd5, 8'h00, "a good ratio after a refused one clears bad_write");

    // amplitude, forced band and forced pump code
    write_register(3'd1, 8'hff);
    check(amp === 3'd7, "amp takes its three bits");
    expect_read(3'd1, 8'd7, "amp takes its three bits");
    write_register(3'd3, 8'hf9);
    check(band === 4'd0, "band register alone does not force");
    expect_read(3'd3, 8'd9, "band register takes its four bits");
    write_register(3'd2, 8'h02);
    check(band === 4'd9, "band_force drives the band register");
    expect_read(3'd2, 8'h02, "band_force reads back");
    @(negedge reference);
    check(icp === dut.registers.pump_code(5'd12, 4'd9), "pump code of the forced band");
    write_register(3'd4, 8'hf5);
    write_register(3'd2, 8'h06);
    check(icp === 5'd21, "icp_force drives the icp register");
    expect_read(3'd4, 8'd21, "icp register takes its five bits");
    expect_read(3'd2, 8'h06, "icp_force reads back");
    check(!bias_en, "control writes without start start nothing");

    // reset in the middle of a sequence returns every output within one reference cycle
    write_register(3'd2, 8'h01);
    repeat (200) @(posedge reference);
    check(osc_en && preset, "sequence under way before reset");
    #(REFERENCE_PS * 0.37);
    rst_n = 1'b0;
    #(REFERENCE_PS * 0.1);
    expect_reset_state("reset during the sequence", 5'd31);
    #(REFERENCE_PS * 2.0);
    rst_n = 1'b1;

    $display("registers_test: %0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "registers_test failed");
    $finish(0);
  end

endmodule
