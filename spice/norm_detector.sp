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
* load current and carries almost no ripple. 500 fins a phase keep the node's offset near 0.27 mV
* and load each phase with about 11 fF.
Ndet0 vdd o0 det vss nmos_lvt nfin=500 l=20n asej=4.59e-13 adej=4.59e-13 psej=1.357e-05 pdej=1.357e-05
Ndet1 vdd o1 det vss nmos_lvt nfin=500 l=20n asej=4.59e-13 adej=4.59e-13 psej=1.357e-05 pdej=1.357e-05
Ndet2 vdd o2 det vss nmos_lvt nfin=500 l=20n asej=4.59e-13 adej=4.59e-13 psej=1.357e-05 pdej=1.357e-05
Ndet3 vdd o3 det vss nmos_lvt nfin=500 l=20n asej=4.59e-13 adej=4.59e-13 psej=1.357e-05 pdej=1.357e-05
Ndet4 vdd o4 det vss nmos_lvt nfin=500 l=20n asej=4.59e-13 adej=4.59e-13 psej=1.357e-05 pdej=1.357e-05
Ndet5 vdd o5 det vss nmos_lvt nfin=500 l=20n asej=4.59e-13 adej=4.59e-13 psej=1.357e-05 pdej=1.357e-05
Rdet det vss {20k*rscale}

* replica at the common mode, four times the fins at four times the current
* a silent ring at any common mode reads equal to the replica, so below target
Nrep0 vdd cm rep vss nmos_lvt nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05
Nrep1 vdd cm rep vss nmos_lvt nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05
Nrep2 vdd cm rep vss nmos_lvt nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05
Nrep3 vdd cm rep vss nmos_lvt nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05
Nrep4 vdd cm rep vss nmos_lvt nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05
Nrep5 vdd cm rep vss nmos_lvt nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05
Rrep rep vss {5k*rscale}

Cw_det det vss {cwire}
Cw_rep rep vss {cwire}
.ends norm_detector
