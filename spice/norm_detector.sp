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
Rdet det vss {10k*rscale} ; about 16 nA a fin, still weak inversion, and enough current to drive the target pair's gate within 0.3 ns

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
