.subckt bias en vbn vbp vdd vss

* enable inverter
Nen_p enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; one fin, only gates hang on it
Nen_n enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; one fin, only gates hang on it
Cw_enb enb vss {cwire}
* ngspice stopped on this static node at ff with only its wire load, so it is decoupled
Cd_enb enb vss {1f*cscale}

* beta multiplier core
Nnref vbn vbn vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; the defined vbn diode, 2 fins at 10 uA
Nwide src vbn vbp vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; four times the diode, so its vgs is lower by i*r
Rref src vss {7.4k*rscale} ; sets 10 uA with the 4:1 pair at tt
Cw_src src vss {cwire}
Npmirror vbn vbp vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; matches the vbp diode for equal branch currents
Npref vbp vbp vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; the defined vbp diode, 2 fins at 10 uA

* start-up
* The sensing device copies the vbn diode against a pull-up of a fifth of its current, so the
* kick holds until the core conducts and is firmly off once it runs at every corner.
Npsense sense enb vdd vdd pmos_sram nfin=1 l=500n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; about 2 uA, a fifth of the copied 10 uA
Nsense sense vbn vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; copy of the vbn diode, sinks 10 uA when running
Nsense_off sense enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; holds sense low while disabled
Cw_sense sense vss {cwire}
Nkick vbp sense vbn vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; draws current through both diodes until vbn rises

* disable clamps
Noff vbn enb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; pulls vbn to vss when disabled
Npoff vbp en vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; pulls vbp to vdd when disabled

* decoupling
Cdn vbn vss {60f*cscale}
Cdp vbp vdd {60f*cscale}

.ends bias
