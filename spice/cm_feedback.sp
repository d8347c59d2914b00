.subckt cm_feedback cm lift en vbn vdd vss
* reference at 0.72 of vdd, the output common mode that leaves the lift sources and the pair their headroom at ss
Rtop vdd ref {28k*rscale}
Rbottom ref vss {72k*rscale}

* error amplifier
* lift follows cm, so a high common mode turns the lift sources down
Ntail tail vbn vss vss nmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; 20 uA from the bias mirror
Nsense mirror cm tail vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nreference lift ref tail vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmirror mirror mirror vdd vdd pmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nout lift mirror vdd vdd pmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07

* dominant pole of the common-mode loop
Ccomp lift vss {200f*cscale}

* lift sources off while the ring is disabled
Noff lift en vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

Cw_ref ref vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
.ends cm_feedback
