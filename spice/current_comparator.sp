.subckt current_comparator outd outr vbn dec vdd vss
* target pair loads
* resistors carry no mismatch, and the later stages' offsets divide by this stage's gain
Rloadd outd vdd {1.5k*rscale}
Rloadr outr vdd {1.5k*rscale}

* second stage
Nsecondd x2 outd second vss nmos_sram nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05 ; sram keeps the pair saturated below gates near vdd
Nsecondr y2 outr second vss nmos_sram nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05
Nsecondtail second vbn vss vss nmos_lvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Rsecondd x2 vdd {3k*rscale}
Rsecondr y2 vdd {3k*rscale}

* third stage to one side
* 40 uA and 20 nm pmos keep the mirror and z3 fast, where 5 uA on 40 nm pmos slewed for about 1 ns
Nthirdd mirror x2 third vss nmos_sram nfin=200 l=20n asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
Nthirdr z3 y2 third vss nmos_sram nfin=200 l=20n asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
Nthirdtail third vbn vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmirror mirror mirror vdd vdd pmos_lvt nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07
Nmirrorout z3 mirror vdd vdd pmos_lvt nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07

* fourth stage, balanced at the mirror's own voltage
* twice the mirror device against the whole third tail current
Nfourth w4 z3 vdd vdd pmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
Nfourthsink w4 vbn vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07

* rail-to-rail decision, high when the ring is above target
Ndecn dec w4 vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ndecp dec w4 vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_second second vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_z3 z3 vss {cwire}
Cw_third third vss {cwire}
Cw_w4 w4 vss {cwire}
.ends current_comparator
