.subckt vco vctrl b0 b1 b2 b3 a0 a1 a2 en arm hold vbn vbp o0 o1 o2 o3 o4 o5 vtail vdd vss
* ring, phases o0 to o5 at 60 degree steps
Xstage0 o0 o3 o1 o4 vctrl vtail lift en vdd vss ring_stage
Xstage1 o1 o4 o2 o5 vctrl vtail lift en vdd vss ring_stage
Xstage2 o2 o5 o3 o0 vctrl vtail lift en vdd vss ring_stage
Xbands b0 b1 b2 b3 d0 d1 d2 d3 vdd vss band_driver
Xbank0 o1 o4 d0 d1 d2 d3 vdd vss cap_bank
Xbank1 o2 o5 d0 d1 d2 d3 vdd vss cap_bank
Xbank2 o3 o0 d0 d1 d2 d3 vdd vss cap_bank

* amplitude control
Xdetector o0 o1 o2 o3 o4 o5 cm det rep vdd vss norm_detector
Xreference det rep a0 a1 a2 outd outr vbn vdd vss amp_reference
Xcomparator outd outr vbn dectop decbottom vdd vss current_comparator
Xpump dectop decbottom hold en arm vbn vbp vtail vdd vss amp_pump

* output common mode
Xcommon cm lift en vbn vdd vss cm_feedback

Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_cm cm vss {cwire}
Cw_det det vss {cwire}
Cw_rep rep vss {cwire}
Cw_outd outd vss {cwire}
Cw_outr outr vss {cwire}
Cw_dectop dectop vss {cwire}
Cw_decbottom decbottom vss {cwire}
Cw_lift lift vss {cwire}
.ends vco
