.subckt norm_detector o0 o1 o2 o3 o4 o5 cm det rep vdd vss
* common mode of the six outputs
Ravg0 o0 cm {40k*rscale}
Ravg1 o1 cm {40k*rscale}
Ravg2 o2 cm {40k*rscale}
Ravg3 o3 cm {40k*rscale}
Ravg4 o4 cm {40k*rscale}
Ravg5 o5 cm {40k*rscale}

* six followers on one source node
* They run in weak inversion, so the node settles where the mean of six exponentials equals the
* load current and carries almost no ripple. 290 fins a phase keep the node's offset near 0.36 mV
* and load each phase with about 6.5 fF, which costs the ring about 5% at the top of band 15.
Ndet0 vdd o0 det vss nmos_lvt nfin=290 l=20n asej=2.662e-13 adej=2.662e-13 psej=7.898e-06 pdej=7.898e-06
Ndet1 vdd o1 det vss nmos_lvt nfin=290 l=20n asej=2.662e-13 adej=2.662e-13 psej=7.898e-06 pdej=7.898e-06
Ndet2 vdd o2 det vss nmos_lvt nfin=290 l=20n asej=2.662e-13 adej=2.662e-13 psej=7.898e-06 pdej=7.898e-06
Ndet3 vdd o3 det vss nmos_lvt nfin=290 l=20n asej=2.662e-13 adej=2.662e-13 psej=7.898e-06 pdej=7.898e-06
Ndet4 vdd o4 det vss nmos_lvt nfin=290 l=20n asej=2.662e-13 adej=2.662e-13 psej=7.898e-06 pdej=7.898e-06
Ndet5 vdd o5 det vss nmos_lvt nfin=290 l=20n asej=2.662e-13 adej=2.662e-13 psej=7.898e-06 pdej=7.898e-06
Rdet det vss {17.2k*rscale} ; about 16 nA a fin, the replica's density, in weak inversion

* replica at the common mode, twice the fins at twice the current
* a silent ring at any common mode reads equal to the replica, so below target
Nrep0 vdd cm rep vss nmos_lvt nfin=1000 l=20n asej=9.18e-13 adej=9.18e-13 psej=2.707e-05 pdej=2.707e-05
Nrep1 vdd cm rep vss nmos_lvt nfin=1000 l=20n asej=9.18e-13 adej=9.18e-13 psej=2.707e-05 pdej=2.707e-05
Nrep2 vdd cm rep vss nmos_lvt nfin=1000 l=20n asej=9.18e-13 adej=9.18e-13 psej=2.707e-05 pdej=2.707e-05
Nrep3 vdd cm rep vss nmos_lvt nfin=1000 l=20n asej=9.18e-13 adej=9.18e-13 psej=2.707e-05 pdej=2.707e-05
Nrep4 vdd cm rep vss nmos_lvt nfin=1000 l=20n asej=9.18e-13 adej=9.18e-13 psej=2.707e-05 pdej=2.707e-05
Nrep5 vdd cm rep vss nmos_lvt nfin=1000 l=20n asej=9.18e-13 adej=9.18e-13 psej=2.707e-05 pdej=2.707e-05
Rrep rep vss {5k*rscale}
.ends norm_detector
