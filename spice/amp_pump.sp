.subckt amp_pump dec hold vbn vbp vtail vdd vss
* hold inverse
Nholdn holdb hold vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static level only
Nholdp holdb hold vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* 5 uA into 2 pF slews vtail at 2.5 mV/ns, so the ring starts within 0.3 us and the chatter stays near 1 mV pp
Nsource up vbp vdd vdd pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; half the 2-fin reference
Nupdec charge dec up vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; rvt switches leak less while holding
Nuphold vtail hold charge vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsink down vbn vss vss nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndowndec discharge dec down vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownhold vtail holdb discharge vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

Chold vtail vss {2p*cscale}

Cw_holdb holdb vss {cwire}
Cw_up up vss {cwire}
Cw_charge charge vss {cwire}
Cw_down down vss {cwire}
Cw_discharge discharge vss {cwire}
.ends amp_pump
