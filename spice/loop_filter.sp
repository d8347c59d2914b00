.subckt loop_filter vcp vctrl preset hold vdd vss

* filter
Rz vctrl nz {8k*rscale}
Cz nz vss {17p*cscale} ; raised from 14 pF for the phase margin at ff, where the pump current times R falls 15%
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
* The weak divider holds vmid at all times. The strong one runs only in preset and drives vctrl and
* Cz's node both, so the preset settles in tens of ns rather than through R and Cz.
Rmh vdd vmid {100k*rscale}
Rml vmid vss {100k*rscale}
Nmhead mtop presetb vdd vdd pmos_lvt nfin=22 l=20n asej=2.02e-14 adej=2.02e-14 psej=6.62e-07 pdej=6.62e-07 ; on in preset only, 22 against the footer's 16 puts vmid within 3 mV of vdd/2 at every corner
Rmhs mtop vmid {2k*rscale}
Rmls vmid mbot {2k*rscale}
Nmfoot mbot preset vss vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; on in preset only
Npsn vctrl preset vmid vss nmos_sram nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; sram threshold keeps the open switch leakage low, 8 fins for under 1 kohm closed
Npsp vctrl presetb vmid vdd pmos_sram nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; sram threshold keeps the open switch leakage low, 8 fins for under 1 kohm closed
Nzsn nz preset vmid vss nmos_sram nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; Cz's own preset path, past Rz
Nzsp nz presetb vmid vdd pmos_sram nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; Cz's own preset path, past Rz

* wire load
Cw_nz nz vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_presetb presetb vss {cwire}
Cw_gbias gbias vss {cwire}
Cw_gtail gtail vss {cwire}
Cw_gdiode gdiode vss {cwire}
Cw_vmid vmid vss {cwire}
Cw_mtop mtop vss {cwire}
Cw_mbot mbot vss {cwire}

.ends loop_filter
