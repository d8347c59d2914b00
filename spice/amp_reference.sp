.subckt amp_reference det rep a0 a1 a2 outd outr vbn vdd vss
* target pair
* An sram device on the detector and an rvt device on the replica differ in threshold by about
* 80 mV at every corner. The sram device has three times the fins at the same current, which takes
* nVT*ln(3) off that difference, so the pair balances at the offset that six weak-inversion
* followers read for 200 mV of differential peak at any temperature.
* Twice these fins took only 0.01% off the threshold sigma but added 0.8 ns of delay, because the
* sram gate loads the detector node and its drain loads the first comparator stage.
Npaird outd det srcd vss nmos_sram nfin=11950 l=20n asej=1.097e-11 adej=1.097e-11 psej=0.0003227 pdej=0.0003227
Npairr outr rep srcr vss nmos_rvt nfin=4000 l=20n asej=3.672e-12 adej=3.672e-12 psej=0.0001081 pdej=0.0001081

* code steps, 3.3 mV at the pair and about 4% of the target
* a resistor in the detector's source raises the target and one in the replica's lowers it
* Each side carries all three segments with a switch across each, so at code 4 both sides are
* alike whatever the switches' resistance, which is large at ss.
Rup2 srcd up1 {82.5*rscale}
Nbypass2 srcd a1b up1 vss nmos_slvt nfin=1600 l=20n asej=1.469e-12 adej=1.469e-12 psej=4.327e-05 pdej=4.327e-05
Rup1 up1 up0 {41.25*rscale}
Nbypass1 up1 a0b up0 vss nmos_slvt nfin=1600 l=20n asej=1.469e-12 adej=1.469e-12 psej=4.327e-05 pdej=4.327e-05
Rdownd up0 tail {165*rscale}
Ndummyd up0 vdd tail vss nmos_slvt nfin=1600 l=20n asej=1.469e-12 adej=1.469e-12 psej=4.327e-05 pdej=4.327e-05
Rdown srcr downr {165*rscale} ; four steps below code 4
Nbypass4 srcr a2 downr vss nmos_slvt nfin=1600 l=20n asej=1.469e-12 adej=1.469e-12 psej=4.327e-05 pdej=4.327e-05
Rup2r downr down1 {82.5*rscale}
Ndummy2 downr vdd down1 vss nmos_slvt nfin=1600 l=20n asej=1.469e-12 adej=1.469e-12 psej=4.327e-05 pdej=4.327e-05
Rup1r down1 tail {41.25*rscale}
Ndummy1 down1 vdd tail vss nmos_slvt nfin=1600 l=20n asej=1.469e-12 adej=1.469e-12 psej=4.327e-05 pdej=4.327e-05

* tail, 160 uA from the 10 uA bias
Ntail tail vbn vss vss nmos_lvt nfin=32 l=40n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07

* code inverses
Na1n a1b a1 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Na1p a1b a1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Na0n a0b a0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Na0p a0b a0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

Cw_srcd srcd vss {cwire}
Cw_srcr srcr vss {cwire}
Cw_downr downr vss {cwire}
Cw_up1 up1 vss {cwire}
Cw_up0 up0 vss {cwire}
Cw_down1 down1 vss {cwire}
Cw_tail tail vss {cwire}
Cw_a1b a1b vss {cwire}
Cw_a0b a0b vss {cwire}
.ends amp_reference
