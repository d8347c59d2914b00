.subckt norm_detector o0 o1 o2 o3 o4 o5 cm inorm iref vdd vss
* common mode of the six outputs
* 40k against the 3k loads costs each stage under 8% of its gain, equally in all three
Ravg0 o0 cm {40k*rscale}
Ravg1 o1 cm {40k*rscale}
Ravg2 o2 cm {40k*rscale}
Ravg3 o3 cm {40k*rscale}
Ravg4 o4 cm {40k*rscale}
Ravg5 o5 cm {40k*rscale}

* rectifying followers
* each stage's two followers share one source resistor, so the higher side holds the
* source and the lower side is cut off: the current follows the stage's |v|
Nfol0p inorm o0 src0 vss nmos_rvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; rvt sits near cutoff at the common mode and leaves drain headroom
Nfol0n inorm o3 src0 vss nmos_rvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rsrc0 src0 vss {15k*rscale} ; 15k puts the 200 mV target at 10 uA over the replica
Nfol1p inorm o1 src1 vss nmos_rvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nfol1n inorm o4 src1 vss nmos_rvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rsrc1 src1 vss {15k*rscale}
Nfol2p inorm o2 src2 vss nmos_rvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Nfol2n inorm o5 src2 vss nmos_rvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rsrc2 src2 vss {15k*rscale}

* replica followers at the common mode
* a silent ring at any tail current reads equal to the replica, so below target
Nrep0 iref cm rep0 vss nmos_rvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; one device a stage, as the conducting side in full swing
Rrep0 rep0 vss {15k*rscale}
Nrep1 iref cm rep1 vss nmos_rvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rrep1 rep1 vss {15k*rscale}
Nrep2 iref cm rep2 vss nmos_rvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07
Rrep2 rep2 vss {15k*rscale}

Cw_src0 src0 vss {cwire}
Cw_src1 src1 vss {cwire}
Cw_src2 src2 vss {cwire}
Cw_rep0 rep0 vss {cwire}
Cw_rep1 rep1 vss {cwire}
Cw_rep2 rep2 vss {cwire}
.ends norm_detector
