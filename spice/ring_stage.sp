.subckt ring_stage inp inn outp outn vctrl vtail en vdd vss
* loads
Rloadp outp vdd {3k*rscale} ; 3k sets the top band near 6.6 GHz with the bank's least capacitance
Rloadn outn vdd {3k*rscale}

* pair
* 16 fins hold the pair near weak inversion, gm*R about 3 at 130 uA
Npairp outn inp tail vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Npairn outp inn tail vss nmos_slvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07

* tail and enable
* twice minimum length for output resistance and lower flicker noise
Ntail tail vtail foot vss nmos_lvt nfin=12 l=40n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07
* wide so that it drops under 10 mV when on
Nenable foot en vss vss nmos_slvt nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07

* fine tune
* gate on the output, channel on vctrl, so a rising vctrl lowers the capacitance and raises the frequency
Nvarp vctrl outp vctrl vctrl nmos_slvt nfin=60 l=100n asej=5.508e-14 adej=5.508e-14 psej=1.688e-06 pdej=1.688e-06 ; long channel for the largest swing over the window, slvt centres the capacitance step on the window at a 0.5 V common mode, 60 fins give about 1.8 band steps
Nvarn vctrl outn vctrl vctrl nmos_slvt nfin=60 l=100n asej=5.508e-14 adej=5.508e-14 psej=1.688e-06 pdej=1.688e-06

Cw_tail tail vss {cwire}
Cw_foot foot vss {cwire}
.ends ring_stage
