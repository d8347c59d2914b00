* amplitude threshold and delay of the detector, target pair and comparator at 5 GHz
* amp_threshold_param.sp gives the corner header, the netlist, cm, code, amp_low, amp_high, settle and ramp
.include amp_threshold_param.sp

.param freq=5g
.param bit2={floor(code/4)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}

* supplies and bias
* the supplies ramp up from zero, since the operating point failed for some seeds at -40 C
Vdd vdd 0 pwl(0 0 0.5n {vdd})
Ibn 0 vbn 10u
Nbn vbn vbn 0 0 nmos_lvt nfin=2 l=40n

* six phases through the ring's 450 ohm loads, differential peak v(env)
Vcm cmn 0 {cm}
Venv env 0 pwl(0 {amp_low} {settle} {amp_low} {settle+ramp} {amp_high} {settle+2*ramp} {amp_low})
Rload0 o0 cmn {450*rscale}
Rload1 o1 cmn {450*rscale}
Rload2 o2 cmn {450*rscale}
Rload3 o3 cmn {450*rscale}
Rload4 o4 cmn {450*rscale}
Rload5 o5 cmn {450*rscale}
Bdrive0 0 o0 I=v(env)/(900*rscale)*sin(2*pi*freq*time)
Bdrive1 0 o1 I=v(env)/(900*rscale)*sin(2*pi*freq*time-pi/3)
Bdrive2 0 o2 I=v(env)/(900*rscale)*sin(2*pi*freq*time-2*pi/3)
Bdrive3 0 o3 I=v(env)/(900*rscale)*sin(2*pi*freq*time-pi)
Bdrive4 0 o4 I=v(env)/(900*rscale)*sin(2*pi*freq*time-4*pi/3)
Bdrive5 0 o5 I=v(env)/(900*rscale)*sin(2*pi*freq*time-5*pi/3)

* amplitude code
Va2 a2 0 {vdd*bit2}
Va1 a1 0 {vdd*bit1}
Va0 a0 0 {vdd*bit0}

Xdetector o0 o1 o2 o3 o4 o5 cm det rep vdd 0 norm_detector
Xreference det rep a0 a1 a2 outd outr vbn vdd 0 amp_reference
Xcomparator outd outr vbn dectop decbottom vdd 0 current_comparator
Cw_det det 0 {cwire}
Cw_rep rep 0 {cwire}
Cw_outd outd 0 {cwire}
Cw_outr outr 0 {cwire}

.tran 0.2p {settle+2*ramp} 0 2.5p uic

.control
set wr_singlescale
run
wrdata amp_threshold.data v(dectop) v(decbottom) v(env) i(Vdd)
.endc
.end
