.subckt konringlock ref ph0 ph1 ph2 ph3 ph4 ph5 fb skew hi lo vctrl
+ b0 b1 b2 b3 c0 c1 c2 c3 c4 r0 r1 r2 r3 r4 a0 a1 a2
+ bias_en osc_en arm div_en pump_en preset hold vdd vss
* bias
Xbias bias_en vbn vbp vdd vss bias

* oscillator and phase buffers
Xvco vctrl b0 b1 b2 b3 a0 a1 a2 osc_en arm hold vbn vbp o0 o1 o2 o3 o4 o5 vtail vdd vss vco
Xbuffer0 o0 o3 ph0 osc_en vbn vdd vss cml2cmos
Xbuffer1 o1 o4 ph1 osc_en vbn vdd vss cml2cmos
Xbuffer2 o2 o5 ph2 osc_en vbn vdd vss cml2cmos
Xbuffer3 o3 o0 ph3 osc_en vbn vdd vss cml2cmos
Xbuffer4 o4 o1 ph4 osc_en vbn vdd vss cml2cmos
Xbuffer5 o5 o2 ph5 osc_en vbn vdd vss cml2cmos
Xload1 ph1 vdd vss phase_load
Xload2 ph2 vdd vss phase_load
Xload3 ph3 vdd vss phase_load
Xload4 ph4 vdd vss phase_load
Xload5 ph5 vdd vss phase_load

* feedback
Xdivider ph0 r0 r1 r2 r3 r4 div_en fb vdd vss divider
Xpfd ref fb pump_en up dn upb dnb skew vdd vss pfd
Xpump up upb dn dnb c0 c1 c2 c3 c4 pump_en vbn vbp vcp vdd vss charge_pump
Xfilter vcp vctrl preset hold vdd vss loop_filter
Xmonitor vctrl osc_en vbn hi lo vdd vss vctrl_monitor

Cw_vbn vbn vss {cwire}
Cw_vbp vbp vss {cwire}
Cw_vtail vtail vss {cwire}
Cw_o0 o0 vss {cwire}
Cw_o1 o1 vss {cwire}
Cw_o2 o2 vss {cwire}
Cw_o3 o3 vss {cwire}
Cw_o4 o4 vss {cwire}
Cw_o5 o5 vss {cwire}
Cw_up up vss {cwire}
Cw_dn dn vss {cwire}
Cw_upb upb vss {cwire}
Cw_dnb dnb vss {cwire}
Cw_vcp vcp vss {cwire}
.ends konringlock
