.subckt ring_stage inp inn outp outn vctrl vtail lift en vdd vss
* loads
Rloadp outp vdd {450*rscale}
Rloadn outn vdd {450*rscale}

* pair
Npairp outn inp tail vss nmos_slvt nfin=200 l=20n asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06 ; wide for gain at the target swing with 450 ohm loads
Npairn outp inn tail vss nmos_slvt nfin=200 l=20n asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06

* tail and enable
Ntail tail vtail foot vss nmos_slvt nfin=80 l=40n asej=7.344e-14 adej=7.344e-14 psej=2.228e-06 pdej=2.228e-06 ; twice minimum length for output resistance and lower flicker noise
Nenable foot en vss vss nmos_slvt nfin=400 l=20n asej=3.672e-13 adej=3.672e-13 psej=1.087e-05 pdej=1.087e-05 ; five times the tail, so the foot stays near vss

* common-mode lift
* cm_feedback sets the gate, so the output common mode holds at a fixed share of vdd whatever the tail current
Nliftp outp lift vdd vdd pmos_slvt nfin=132 l=80n asej=1.212e-13 adej=1.212e-13 psej=3.632e-06 pdej=3.632e-06 ; long and wide for low output conductance with 0.15 V across it
Nliftn outn lift vdd vdd pmos_slvt nfin=132 l=80n asej=1.212e-13 adej=1.212e-13 psej=3.632e-06 pdej=3.632e-06

* varactor bias taps
* Each slice's gate sits at its own tap, so the four capacitance steps fall at evenly spread
* vctrl and the sum stays near linear over the window. The swing shifts each gate's mean through
* the varactor's curvature, so taps and feeds are kept low to settle that shift within about 10 ns.
Rtap4 vdd tap3 {1.75k*rscale}
Rtap3 tap3 tap2 {3.85k*rscale}
Rtap2 tap2 tap1 {3.85k*rscale}
Rtap1 tap1 tap0 {3.85k*rscale}
Rtap0 tap0 vss {21.7k*rscale}

* fine tune
* Ideal coupling capacitors keep the output common mode off the varactors, so their capacitance
* follows vctrl alone; each is five times its slice's largest capacitance.
Ccoup0p outp gatep0 {170f*cscale}
Ccoup0n outn gaten0 {170f*cscale}
Rfeed0p tap0 gatep0 {10k*rscale}
Rfeed0n tap0 gaten0 {10k*rscale}
Nvar0p vctrl gatep0 vctrl vctrl nmos_slvt nfin=136 l=100n asej=1.248e-13 adej=1.248e-13 psej=3.74e-06 pdej=3.74e-06 ; long channel for a wide capacitance swing
Nvar0n vctrl gaten0 vctrl vctrl nmos_slvt nfin=136 l=100n asej=1.248e-13 adej=1.248e-13 psej=3.74e-06 pdej=3.74e-06
Ccoup1p outp gatep1 {170f*cscale}
Ccoup1n outn gaten1 {170f*cscale}
Rfeed1p tap1 gatep1 {10k*rscale}
Rfeed1n tap1 gaten1 {10k*rscale}
Nvar1p vctrl gatep1 vctrl vctrl nmos_slvt nfin=136 l=100n asej=1.248e-13 adej=1.248e-13 psej=3.74e-06 pdej=3.74e-06
Nvar1n vctrl gaten1 vctrl vctrl nmos_slvt nfin=136 l=100n asej=1.248e-13 adej=1.248e-13 psej=3.74e-06 pdej=3.74e-06
Ccoup2p outp gatep2 {170f*cscale}
Ccoup2n outn gaten2 {170f*cscale}
Rfeed2p tap2 gatep2 {10k*rscale}
Rfeed2n tap2 gaten2 {10k*rscale}
Nvar2p vctrl gatep2 vctrl vctrl nmos_slvt nfin=136 l=100n asej=1.248e-13 adej=1.248e-13 psej=3.74e-06 pdej=3.74e-06
Nvar2n vctrl gaten2 vctrl vctrl nmos_slvt nfin=136 l=100n asej=1.248e-13 adej=1.248e-13 psej=3.74e-06 pdej=3.74e-06
Ccoup3p outp gatep3 {170f*cscale}
Ccoup3n outn gaten3 {170f*cscale}
Rfeed3p tap3 gatep3 {10k*rscale}
Rfeed3n tap3 gaten3 {10k*rscale}
Nvar3p vctrl gatep3 vctrl vctrl nmos_slvt nfin=136 l=100n asej=1.248e-13 adej=1.248e-13 psej=3.74e-06 pdej=3.74e-06
Nvar3n vctrl gaten3 vctrl vctrl nmos_slvt nfin=136 l=100n asej=1.248e-13 adej=1.248e-13 psej=3.74e-06 pdej=3.74e-06

Cw_tail tail vss {cwire}
Cw_foot foot vss {cwire}
Cw_tap0 tap0 vss {cwire}
Cw_tap1 tap1 vss {cwire}
Cw_tap2 tap2 vss {cwire}
Cw_tap3 tap3 vss {cwire}
Cw_gatep0 gatep0 vss {cwire}
Cw_gaten0 gaten0 vss {cwire}
Cw_gatep1 gatep1 vss {cwire}
Cw_gaten1 gaten1 vss {cwire}
Cw_gatep2 gatep2 vss {cwire}
Cw_gaten2 gaten2 vss {cwire}
Cw_gatep3 gatep3 vss {cwire}
Cw_gaten3 gaten3 vss {cwire}
.ends ring_stage
