.subckt cml2cmos inp inn out en vbn vdd vss

* enable
Nen_p enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; one fin, only gates hang on it
Nen_n enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; one fin, only gates hang on it
Cw_enb enb vss {cwire}
* ngspice stopped on this static node at ff with only its wire load, so it is decoupled
Cd_enb enb vss {1f*cscale}
Npass vbn en tailgate vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; passes vbn to the tail gate, no dc current
Ngate_off tailgate enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; grounds the tail gate when disabled
Cw_tailgate tailgate vss {cwire}

* input pair with mirror load
* The pair is the high-threshold sram device so that the tail sits low enough for both pair
* devices to stay out of triode at 0.60 V input common mode.
Ntail tail tailgate vss vss nmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; 20 uA, 4 fins of the vbn mirror
Cw_tail tail vss {cwire}
Ninp amp inp tail vss nmos_sram nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 ; 24 fins hold the offset near 4 mV for phase spacing, about 0.7 fF of input
Ninn diode inn tail vss nmos_sram nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 ; matches the other input
* Source resistors degenerate the mirror, so its threshold mismatch moves the zero crossing
* about 1.7 times less than without them.
Npdiode diode diode srcd vdd pmos_slvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 ; 32 fins for matching, low vsg keeps the pair saturated
Npload amp diode srca vdd pmos_slvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 ; mirror output, same as the diode
Rdegd vdd srcd {5k*rscale}
Rdega vdd srca {5k*rscale}
Cw_srcd srcd vss {cwire}
Cw_srca srca vss {cwire}
Cw_diode diode vss {cwire}
Cw_amp amp vss {cwire}

* transimpedance stage
* The feedback resistor holds amp at the inverter's own trip point, so the duty cycle follows
* the zero crossing of the pair's current and not the mirror's idle level.
Nin1_p mid amp vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; 2:1 raises the trip point, giving the pair headroom
Nin1_n mid amp foot vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; sinks the 20 uA tail swing through the resistor
Nin1_en foot en vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; cuts the self-biased inverter's crowbar current when disabled
Cw_foot foot vss {cwire}
Rfb mid amp {20k*rscale}
Cw_mid mid vss {cwire}

* output gate and inverter
Nin2_p mid2 mid vdd vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; same ratio as the first stage so its trip point matches
Nin2_n mid2 mid stack vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; same ratio as the first stage so its trip point matches
Nen2_p mid2 en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; holds mid2 high, so out low, when disabled
Nen2_n stack en vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; twice the gating device so the stack is not slower
Cw_stack stack vss {cwire}
Cw_mid2 mid2 vss {cwire}
Nin3_p out mid2 vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; drives the kit INVx4 and 5 fF, 6:4 evens rise and fall
Nin3_n out mid2 vss vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; drives the kit INVx4 and 5 fF of wire

.ends cml2cmos
