`timescale 1ps / 1fs

`include "wait_for.svh"

module band_search_test;

  localparam real REFERENCE_PS = 3200.0;

  `include "control_dut.svh"
  `include "checks.svh"

  ring_plant plant (
    .reference(reference), .osc_en(osc_en), .div_en(div_en), .pump_en(pump_en), .band(band),
    .ratio(ratio), .fb(fb), .skew(skew), .hi(hi), .lo(lo)
  );

  function automatic real distance(input int code, input real target);
    distance = plant.band_ghz(4'(code)) - target;
    if (distance < 0.0)
      distance = -distance;
  endfunction

  // the band nearest the target, the runner-up, and whether the two are within the fine counts' resolution
  task automatic nearest_band(input int divide_ratio, output int nearest, output int runner_up, output bit close);
    real target;
    int best, second;
    target = divide_ratio * 0.3125;
    best = 0;
    for (int code = 1; code < 16; code++)
      if (distance(code, target) < distance(best, target))
        best = code;
    second = best == 0 ? 1 : best == 15 ? 14 : distance(best - 1, target) < distance(best + 1, target) ? best - 1
             : best + 1;
    close = distance(second, target) - distance(best, target) < 0.025 * target;
    nearest = best;
    runner_up = second;
  endtask

  real ladders[4] = '{1.9, 1.75, 2.05, 1.62};
  int cycles, expected, other, strict;
  bit close;

  initial begin
    strict = 0;
    foreach (ladders[l]) begin
      plant.bottom_ghz = ladders[l];
      for (int value = 8; value <= 16; value++) begin
        rst_n = 1'b0;
        #(REFERENCE_PS * 2.3);
        rst_n = 1'b1;
        write(3'd0, 8'(value));
        write(3'd2, 8'h01);
        `WAIT_FOR(div_en, 1'b1, 400)
        `WAIT_FOR(div_en, 1'b0, 400)
        check(cycles == 338, $sformatf("search of 338 cycles (%0d)", cycles));
        nearest_band(value, expected, other, close);
        if (close)
          check(band == 4'(expected) || band == 4'(other),
                $sformatf("bottom %0.2f GHz, ratio %0d: band %0d, %0d or %0d expected", ladders[l], value, band,
                expected, other));
        else begin
          strict++;
          check(band == 4'(expected), $sformatf("bottom %0.2f GHz, ratio %0d: band %0d, %0d expected", ladders[l],
                value, band, expected));
        end
      end
    end
    // the top band when even it is slow, the bottom band when even it is fast
    plant.bottom_ghz = 1.0;
    rst_n = 1'b0;
    #(REFERENCE_PS * 2.3);
    rst_n = 1'b1;
    write(3'd2, 8'h01);
    `WAIT_FOR(pump_en, 1'b1, 800)
    check(band == 4'd15, $sformatf("slow ring ends in band 15 (%0d)", band));
    plant.bottom_ghz = 6.0;
    rst_n = 1'b0;
    #(REFERENCE_PS * 2.3);
    rst_n = 1'b1;
    write(3'd2, 8'h01);
    `WAIT_FOR(pump_en, 1'b1, 800)
    check(band == 4'd0, $sformatf("fast ring ends in band 0 (%0d)", band));

    $display("band_search_test: %0d passed, %0d failed (%0d of 36 searches judged on the nearest band alone)", passed,
             failed, strict);
    if (failed != 0)
      $fatal(1, "band_search_test failed");
    $finish(0);
  end

endmodule
