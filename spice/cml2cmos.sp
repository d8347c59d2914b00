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

* input pair with a degenerated mirror load
* The input-referred offset is held to about 2 mV sigma (15 mV/sqrt(nfin) a device), each mV of
* it moving the edge by 0.29 degrees at 5 GHz. The pair alone gives 1.9 mV with 128 fins a side.
* The mirror's own threshold mismatch reaches the input as dVt/(I*R/(n*kT/q)): with about 0.19 V
* across ideal source resistors (which do not mismatch) that is a sixth of its 2.2 mV, 0.4 mV.
* The pair is the high-threshold sram device so that the tail sits low enough for both pair
* devices to stay out of triode at the ring's common mode (0.72 of vdd) and 60 mV above it.
Ntail tail tailgate vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; 40 uA, 8 fins of the vbn mirror, for the pair's gm
Cw_tail tail vss {cwire}
Ninp amp inp tail vss nmos_sram nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 ; 128 fins for 1.9 mV of offset, about 3.5 fF of input
Ninn diode inn tail vss nmos_sram nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 ; matches the other input
Npdiode diode diode srcd vdd pmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06 ; 96 fins for matching, low vsg leaves the resistors their drop
Npload amp diode srca vdd pmos_slvt nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06 ; mirror output, same as the diode
Rdegd vdd srcd {10k*rscale}
Rdega vdd srca {10k*rscale}
Cw_srcd srcd vss {cwire}
Cw_srca srca vss {cwire}
Cw_diode diode vss {cwire}
Cw_amp amp vss {cwire}

* transimpedance stage
* The feedback resistor holds amp at the inverter's own trip point, so the duty cycle follows
* the zero crossing of the pair's current and not the mirror's idle level. The trip-point
* mismatch of this inverter and the next reaches the input divided by gm*Rfb, about 18 with
* 20 uA a side and 30 kohm, and the 12:6 fins hold that mismatch near 5 mV.
Nin1_p mid amp vdd vdd pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 ; 2:1 raises the trip point, giving the pair headroom
Nin1_n mid amp foot vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; sinks the 40 uA tail swing through the resistor
Nin1_en foot en vss vss nmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 ; cuts the self-biased inverter's crowbar current when disabled
Cw_foot foot vss {cwire}
Rfb mid amp {30k*rscale}
Cw_mid mid vss {cwire}

* output gate and inverter
Nin2_p mid2 mid vdd vdd pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 ; same ratio as the first stage so its trip point matches
Nin2_n mid2 mid stack vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; same ratio as the first stage so its trip point matches
Nen2_p mid2 en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; holds mid2 high, so out low, when disabled
Nen2_n stack en vss vss nmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 ; twice the gating device so the stack is not slower
Cw_stack stack vss {cwire}
Cw_mid2 mid2 vss {cwire}
Nin3_p out mid2 vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; drives the kit INVx4 and 5 fF of wire
Nin3_n out mid2 vss vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; 6:6 takes back the slower mirror's late rise, duty within 3.3% of 50 at 5 GHz

.ends cml2cmos
