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
* The pair's own offset sets the floor, 15 mV*sqrt(2/nfin), and its input capacitance loads the
* ring: about 0.025 fF a fin at each input, two buffer inputs on every ring output. So the pair
* is as small as the 2.5 mV offset allows with everything after it divided down to about 1 mV.
* The mirror's own threshold mismatch reaches the input as dVt/(I*R/(n*kT/q)): with about 0.19 V
* across ideal source resistors (which do not mismatch) that is a sixth of its 1.9 mV.
* At 5 GHz the buffer's edge also moves with its delay, which every device's mismatch changes, so
* the whole buffer runs at 80 uA and swings little: a 40 uA tail and 30 kohm feedback gave 2.0 mV
* of dc offset but 1.1 ps (2.0 degrees) of edge sigma over the seeds.
* The pair is the high-threshold sram device so that the tail sits low enough for both pair
* devices to stay out of triode at the ring's common mode (0.72 of vdd) and 60 mV above it.
Ntail tail tailgate vss vss nmos_lvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; 80 uA, 16 fins of the vbn mirror, for the pair's gm and the buffer's speed
Cw_tail tail vss {cwire}
Ninp amp inp tail vss nmos_sram nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06 ; 96 fins, 2.1 mV of offset alone, about 2.4 fF of input at ss
Ninn diode inn tail vss nmos_sram nfin=96 l=20n asej=8.813e-14 adej=8.813e-14 psej=2.66e-06 pdej=2.66e-06 ; matches the other input
Npdiode diode diode srcd vdd pmos_slvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 ; 128 fins for matching, low vsg leaves the resistors their drop
Npload amp diode srca vdd pmos_slvt nfin=128 l=20n asej=1.175e-13 adej=1.175e-13 psej=3.524e-06 pdej=3.524e-06 ; mirror output, same as the diode
Rdegd vdd srcd {5k*rscale}
Rdega vdd srca {5k*rscale}
Cw_srcd srcd vss {cwire}
Cw_srca srca vss {cwire}
Cw_diode diode vss {cwire}
Cw_amp amp vss {cwire}

* transimpedance stage
* The feedback resistor holds amp at the inverter's own trip point, so the duty cycle follows
* the zero crossing of the pair's current and not the mirror's idle level. The trip-point
* mismatch of this inverter and the next reaches the input divided by gm*Rfb, about 8 with
* 40 uA a side and 6 kohm, and the 48:24 fins hold that mismatch near 2.5 mV. A larger resistor
* gains more at dc but lets mid clip and amp swing, which slows the edge and spreads its delay.
Nin1_p mid amp vdd vdd pmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 ; 2:1 raises the trip point, giving the pair headroom; 48 fins for matching
Nin1_n mid amp foot vss nmos_lvt nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 ; sinks the 80 uA tail swing through the resistor
Nin1_en foot en vss vss nmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 ; cuts the self-biased inverter's crowbar current when disabled
Cw_foot foot vss {cwire}
Rfb mid amp {6k*rscale}
Cw_mid mid vss {cwire}

* output gate and inverter
Nin2_p mid2 mid vdd vdd pmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 ; same ratio as the first stage so its trip point matches
Nin2_n mid2 mid stack vss nmos_lvt nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 ; same ratio as the first stage so its trip point matches
Nen2_p mid2 en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; holds mid2 high, so out low, when disabled
Nen2_n stack en vss vss nmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 ; twice the gating device so the stack is not slower
Cw_stack stack vss {cwire}
Cw_mid2 mid2 vss {cwire}
Nin3_p out mid2 vdd vdd pmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 ; drives the kit INVx4 and 5 fF of wire, 12 fins for a short, well-matched delay
Nin3_n out mid2 vss vss nmos_lvt nfin=12 l=20n asej=1.102e-14 adej=1.102e-14 psej=3.92e-07 pdej=3.92e-07 ; 12:12 evens rise and fall

.ends cml2cmos
