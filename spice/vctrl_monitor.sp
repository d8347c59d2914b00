.subckt vctrl_monitor vctrl en vbn hi lo vdd vss

* enable
Nenbn enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static control
Nenbp enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static control
Ntgs tailg en vbn vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; passes vbn to the tails when enabled
Ntgo tailg enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; grounds the tail gates when disabled

* thresholds at 0.614 and 0.386 of vdd
Ndiv dtop enb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; cuts the divider off, drops under 1 mV at 0.7 uA
Rdt dtop vth_hi {385.7k*rscale}
Rdm vth_hi vth_lo {228.6k*rscale}
Rdb vth_lo vss {385.7k*rscale}

* high comparator, output rises above vth_hi
Nht htail tailg vss vss nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; 5 uA from the 10 uA bias
Nhp hout vth_hi htail vss nmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; slvt keeps the tail in saturation at 0.43 V inputs
Nhn hdiode vctrl htail vss nmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; gate only on vctrl
Nhld hdiode hdiode vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; mirror load
Nhlo hout hdiode vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; mirror output

* low comparator, output rises below vth_lo
Nlt ltail tailg vss vss nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; 5 uA from the 10 uA bias
Nlp lout vctrl ltail vss nmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; gate only on vctrl, slvt for headroom at 0.27 V
Nln ldiode vth_lo ltail vss nmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; reference side
Nlld ldiode ldiode vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; mirror load
Nllo lout ldiode vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; mirror output

* output stages, low when disabled
Nhin houtb hout vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; restores a cmos level
Nhip houtb hout vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; restores a cmos level
Nhn1 hi houtb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor with enb
Nhn2 hi enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor with enb
Nhp1 hi houtb hnx vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; nor with enb
Nhp2 hnx enb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; nor with enb
Nlin loutb lout vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; restores a cmos level
Nlip loutb lout vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; restores a cmos level
Nln1 lo loutb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor with enb
Nln2 lo enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor with enb
Nlp1 lo loutb lnx vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; nor with enb
Nlp2 lnx enb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; nor with enb

* wire load
Cw_enb enb vss {cwire}
Cw_tailg tailg vss {cwire}
Cw_dtop dtop vss {cwire}
Cw_vth_hi vth_hi vss {cwire}
Cw_vth_lo vth_lo vss {cwire}
Cw_htail htail vss {cwire}
Cw_hdiode hdiode vss {cwire}
Cw_hout hout vss {cwire}
Cw_houtb houtb vss {cwire}
Cw_hnx hnx vss {cwire}
Cw_ltail ltail vss {cwire}
Cw_ldiode ldiode vss {cwire}
Cw_lout lout vss {cwire}
Cw_loutb loutb vss {cwire}
Cw_lnx lnx vss {cwire}

.ends vctrl_monitor
