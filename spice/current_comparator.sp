.subckt current_comparator outd outr vbn dectop decbottom vdd vss
* target pair loads
* resistors carry no mismatch, and the later stages' offsets divide by this stage's gain
Rloadd outd vdd {1.5k*rscale}
Rloadr outr vdd {1.5k*rscale}

* second stage
Nsecondd x2 outd second vss nmos_sram nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05 ; sram keeps the pair saturated below gates near vdd
Nsecondr y2 outr second vss nmos_sram nfin=2000 l=20n asej=1.836e-12 adej=1.836e-12 psej=5.407e-05 pdej=5.407e-05
Nsecondtail second vbn vss vss nmos_lvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
* Each load is tapped, so two decisions compare the drain sides at equal and opposite offsets: the top
* one flips about 1% of the target above the pair's balance and the bottom one about 1% below it, and
* between them the pump holds. The low ends sit 130 ohm above 3 kohm and the taps 130 ohm below, which
* shifts each decision's second-stage balance by about nVT x 0.087, 3 mV at tt, and the target pair's
* gain of about 3.5 refers that to 0.85 mV, 1% of the target.
Rsecondd x2t vdd {2870*rscale}
Rsecondd2 x2 x2t {260*rscale}
Rsecondr y2t vdd {2870*rscale}
Rsecondr2 y2 y2t {260*rscale}

* third stage to one side
* 40 uA and 20 nm pmos keep the mirror and z3 fast, where 5 uA on 40 nm pmos slewed for about 1 ns
Nthirddt mirrort x2 thirdt vss nmos_sram nfin=200 l=20n asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
Nthirdrt z3t y2t thirdt vss nmos_sram nfin=200 l=20n asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
Nthirdtailt thirdt vbn vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmirrort mirrort mirrort vdd vdd pmos_lvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06 ; 96 fins: at 24 the two decisions' mirror offsets closed the band for one seed in 20
Nmirroroutt z3t mirrort vdd vdd pmos_lvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06

* fourth stage, balanced at the mirror's own voltage
* twice the mirror device against the whole third tail current
Nfourtht w4t z3t vdd vdd pmos_lvt nfin=192 l=20n asej=1.763e-13 adej=1.763e-13 psej=5.252e-06 pdej=5.252e-06 ; twice the mirror device
Nfourthsinkt w4t vbn vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07

* rail-to-rail decision, high when the ring is above the band
Ndecnt dectop w4t vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ndecpt dectop w4t vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* third stage to one side
* 40 uA and 20 nm pmos keep the mirror and z3 fast, where 5 uA on 40 nm pmos slewed for about 1 ns
Nthirddb mirrorb x2t thirdb vss nmos_sram nfin=200 l=20n asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
Nthirdrb z3b y2 thirdb vss nmos_sram nfin=200 l=20n asej=1.836e-13 adej=1.836e-13 psej=5.468e-06 pdej=5.468e-06
Nthirdtailb thirdb vbn vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmirrorb mirrorb mirrorb vdd vdd pmos_lvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06 ; 96 fins: at 24 the two decisions' mirror offsets closed the band for one seed in 20
Nmirroroutb z3b mirrorb vdd vdd pmos_lvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06

* fourth stage, balanced at the mirror's own voltage
* twice the mirror device against the whole third tail current
Nfourthb w4b z3b vdd vdd pmos_lvt nfin=192 l=20n asej=1.763e-13 adej=1.763e-13 psej=5.252e-06 pdej=5.252e-06 ; twice the mirror device
Nfourthsinkb w4b vbn vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07

* rail-to-rail decision, high when the ring is above the band's foot
Ndecnb decbottom w4b vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ndecpb decbottom w4b vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

Cw_x2 x2 vss {cwire}
Cw_y2 y2 vss {cwire}
Cw_x2t x2t vss {cwire}
Cw_y2t y2t vss {cwire}
Cw_second second vss {cwire}
Cw_mirrort mirrort vss {cwire}
Cw_mirrorb mirrorb vss {cwire}
Cw_z3t z3t vss {cwire}
Cw_z3b z3b vss {cwire}
Cw_thirdt thirdt vss {cwire}
Cw_thirdb thirdb vss {cwire}
Cw_w4t w4t vss {cwire}
Cw_w4b w4b vss {cwire}
.ends current_comparator
