`timescale 1ps / 1fs

// Behavioural stand-in for the oscillator, divider, pfd and monitor around the control, for its
// unit tests alone. Bands sit on a geometric ladder at vmid with a fine range of a fraction of the
// band frequency either side. With the pump on, the loop is taken as settled after settle_cycles:
// the feedback then follows the reference at phase_ps, or, when the target is out of the band's
// range, vctrl rests at the nearer rail with its flag set and the skew bit high.
module ring_plant (
  input  logic       reference,
  input  logic       osc_en,
  input  logic       div_en,
  input  logic       pump_en,
  input  logic [3:0] band,
  input  logic [4:0] ratio,
  output logic       fb,
  output logic       skew,
  output logic       hi,
  output logic       lo
);

  real bottom_ghz = 1.9;
  real band_ratio = 1.0844;
  real fine = 0.05;
  real phase_ps = 200.0;
  int settle_cycles = 120;
  real lock_shift = 0.0;
  bit open_loop = 0;
  bit force_skew = 0;
  int slips = 0;

  localparam real REFERENCE_PS = 3200.0;

  real target_ghz;
  int pumped = 0;
  logic [3:0] settled_band = 4'd0;
  logic in_lock = 1'b0;
  logic railed_high = 1'b0;
  logic railed_low = 1'b0;

  initial begin
    skew = 1'b0;
    hi = 1'b0;
    lo = 1'b0;
  end

  function automatic real band_ghz(input logic [3:0] code);
    band_ghz = bottom_ghz * band_ratio ** code;
  endfunction

  // centre of the band's range in the loop, which lock_shift moves away from its frequency at vmid
  function automatic real lock_ghz(input logic [3:0] code);
    lock_ghz = band_ghz(code) * (1.0 + lock_shift);
  endfunction

  // rails hold vctrl at 0.45 or 0.25 V, otherwise the ring runs at vmid
  function automatic real ring_ghz();
    ring_ghz = railed_high ? lock_ghz(band) * (1.0 + fine) : railed_low ? lock_ghz(band) * (1.0 - fine)
               : band_ghz(band);
  endfunction

  assign target_ghz = ratio * 0.3125;

  // loop state, judged on reference edges
  always @(posedge reference) begin
    if (!pump_en || !osc_en || open_loop || band != settled_band) begin
      pumped = 0;
      settled_band = band;
    end else if (pumped < settle_cycles)
      pumped = pumped + 1;
    in_lock = pumped >= settle_cycles && target_ghz >= lock_ghz(band) * (1.0 - fine)
              && target_ghz <= lock_ghz(band) * (1.0 + fine);
    railed_high = pumped >= settle_cycles && target_ghz > lock_ghz(band) * (1.0 + fine);
    railed_low = pumped >= settle_cycles && target_ghz < lock_ghz(band) * (1.0 - fine);
    hi <= railed_high;
    lo <= railed_low;
    skew <= pump_en && (!in_lock || force_skew);
  end

  // feedback: locked to the reference, or free at the ring's frequency over the ratio
  initial begin
    fb = 1'b0;
    @(posedge reference);
    forever begin
      if (!(osc_en === 1'b1 && div_en === 1'b1)) begin
        fb = 1'b0;
        @(osc_en or div_en);
      end else if (in_lock) begin
        @(posedge reference);
        if (slips > 0)
          slips = slips - 1;
        else begin
          fb <= #(phase_ps) 1'b1;
          fb <= #(phase_ps + REFERENCE_PS / 2.0) 1'b0;
        end
      end else begin
        #(500.0 * ratio / ring_ghz());
        fb = osc_en && div_en && !fb;
      end
    end
  end

endmodule
