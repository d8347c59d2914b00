.subckt loop_filter vcp vctrl preset hold vdd vss

* filter
Rz vctrl nz {8k*rscale}
Cz nz vss {14p*cscale}
Cp vctrl vss {0.7p*cscale}

* control inverters
Nhbn holdb hold vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static control
Nhbp holdb hold vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static control
Npbn presetb preset vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static control
Npbp presetb preset vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static control

* isolation switch, open in standby
Nisn vcp holdb vctrl vss nmos_rvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; about 1.4 kohm with its partner at ss, only the net pump current crosses it in lock
Nisp vcp hold vctrl vdd pmos_rvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; rvt keeps the residual leakage low across a few mV of guard offset

* guard follower drives vcp to vctrl while hold is high
Rgb hold gbias {200k*rscale}
Ngbd gbias gbias vss vss nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; about 2 uA from hold, so the guard is off without hold
Ngt gtail gbias vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; 4 uA tail absorbs the tri-stated pump leakage
Ngin gdiode vctrl gtail vss nmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; slvt keeps the tail in saturation down to vctrl = 0.25 V
Ngfb vcp vcp gtail vss nmos_slvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; unity-gain feedback from vcp
Ngld gdiode gdiode vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; mirror load
Ngmo vcp gdiode vdd vdd pmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; mirror output

* preset to vmid
Rmh vdd vmid {100k*rscale}
Rml vmid vss {100k*rscale}
Npsn vctrl preset vmid vss nmos_sram nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; sram threshold keeps the open switch leakage in the pA range
Npsp vctrl presetb vmid vdd pmos_sram nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; sram threshold keeps the open switch leakage in the pA range

* wire load
Cw_nz nz vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_gbias gbias vss {cwire}
Cw_gtail gtail vss {cwire}
Cw_gdiode gdiode vss {cwire}
Cw_vmid vmid vss {cwire}

.ends loop_filter
