.subckt charge_pump up upb dn dnb c0 c1 c2 c3 c4 en vbn vbp vcp vdd vss

* code dac, 2.5 times the pump current
Ndacb pgate vbn vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; 10 uA for the 4 uA base
Nsw0 pgate c0 dac0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; code switch
Ndac0 dac0 vbn vss vss nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; 5 uA for 2 uA
Nsw1 pgate c1 dac1 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; code switch
Ndac1 dac1 vbn vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; 10 uA for 4 uA
Nsw2 pgate c2 dac2 vss nmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; code switch
Ndac2 dac2 vbn vss vss nmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; 20 uA for 8 uA
Nsw3 pgate c3 dac3 vss nmos_lvt nfin=8 l=20n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; code switch
Ndac3 dac3 vbn vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; 40 uA for 16 uA
Nsw4 pgate c4 dac4 vss nmos_lvt nfin=16 l=20n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; code switch
Ndac4 dac4 vbn vss vss nmos_lvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; 80 uA for 32 uA

* pmos reference and up source
* Each source is a self cascode, a bottom device under a four times stronger slvt device on the
* same gate. The bottom then sits about 0.1 V from vdd without a cascode bias branch.
Nrefpb prmid pgate vdd vdd pmos_lvt nfin=400 l=40n asej=3.672e-13 adej=3.672e-13 psej=1.087e-05 pdej=1.087e-05 ; 0.4 uA a fin at full code keeps weak inversion
Nrefpt pgate pgate prmid vdd pmos_slvt nfin=1600 l=40n asej=1.469e-12 adej=1.469e-12 psej=4.327e-05 pdej=4.327e-05 ; four times the bottom sets its drop
Nupb upm pgate vdd vdd pmos_lvt nfin=160 l=40n asej=1.469e-13 adej=1.469e-13 psej=4.388e-06 pdej=4.388e-06 ; 0.4 of the reference
Nupt pcsu pgate upm vdd pmos_slvt nfin=640 l=40n asej=5.875e-13 adej=5.875e-13 psej=1.735e-05 pdej=1.735e-05 ; four times the bottom, as in the reference

* nmos reference from a quarter copy, and dn sink
Ncpb cpm pgate vdd vdd pmos_lvt nfin=40 l=40n asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06 ; a quarter of the pump current
Ncpt ngate pgate cpm vdd pmos_slvt nfin=160 l=40n asej=1.469e-13 adej=1.469e-13 psej=4.388e-06 pdej=4.388e-06 ; four times the bottom, as in the reference
Nrefnt ngate ngate nrmid vss nmos_slvt nfin=80 l=40n asej=7.344e-14 adej=7.344e-14 psej=2.228e-06 pdej=2.228e-06 ; twice the bottom, dn has more headroom
Nrefnb nrmid ngate vss vss nmos_lvt nfin=40 l=40n asej=3.672e-14 adej=3.672e-14 psej=1.148e-06 pdej=1.148e-06 ; same density as the sink
Ndnt pcsd ngate dnm vss nmos_slvt nfin=318 l=40n asej=2.919e-13 adej=2.919e-13 psej=8.654e-06 pdej=8.654e-06 ; twice the bottom, as in the reference
Ndnb dnm ngate vss vss nmos_lvt nfin=159 l=40n asej=1.46e-13 adej=1.46e-13 psej=4.361e-06 pdej=4.361e-06 ; one fin short of four copies, centres dn on up at 0.35 V

* switch drive
* Both sides close their output switch first and open their dump switch one inverter later, so
* the make and break overlaps are the same on up and dn. The dn output gate is driven from dnb
* for the polarity, through a rail that en gates. en low holds both output switches off and both
* dump switches on whatever up and dn do.
Nenbn enb en vss vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; footer for the up first stage
Nenbp enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; lifts the up first stage when disabled
Nuonn uon up enb vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; same load as the pfd output stand-in
Nuonp uon up vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; same load as the pfd output stand-in
Nuofn uoff uon vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; dump gate follows the output gate
Nuofp uoff uon vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; dump gate follows the output gate
Ndrl dnrail enb vdd vdd pmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; header as strong as the up footer
Ndonn don dnb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; weaker fall holds dn closed as long as up, which opens one stage earlier
Ndonp don dnb dnrail vdd pmos_lvt nfin=4 l=20n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; makes up for the rail header, and dnb keeps six fins of load
Ndonh don enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; holds the output gate low when disabled
Ndofn doff don vss vss nmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; dump gate follows the output gate
Ndofp doff don vdd vdd pmos_lvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; dump gate follows the output gate

* steering switches
Nsuo vcp uon pcsu vdd pmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 ; drops about 20 mV at 66 uA, ss
Nsud dump uoff pcsu vdd pmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06 ; matches the output switch
Nsdo vcp don pcsd vss nmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 ; drops about 20 mV at 66 uA, ss
Nsdd dump doff pcsd vss nmos_lvt nfin=32 l=20n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 ; matches the output switch

* dump follower
* The dump must sit at vcp, because each source node swings between the two when its output
* switch closes, and that step of charge goes into vcp. A mid supply divider left a net charge of
* up to 0.5 fC a cycle at the corners, so a unity gain follower drives the dump from vcp.
Nflt ftail vbn vss vss nmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; 20 uA keeps the dump within 1.5 mV under the pump mismatch current
Nfli fdiode vcp ftail vss nmos_slvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; slvt keeps the tail in saturation down to vcp = 0.25 V
Nflf dump dump ftail vss nmos_slvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; unity gain feedback from the dump
Nfld fdiode fdiode vdd vdd pmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; mirror load
Nflo dump fdiode vdd vdd pmos_lvt nfin=4 l=40n asej=3.672e-15 adej=3.672e-15 psej=1.76e-07 pdej=1.76e-07 ; mirror output
Cdump dump vss {20f*cscale}

* wire load
Cw_pgate pgate vss {cwire}
Cw_dac0 dac0 vss {cwire}
Cw_dac1 dac1 vss {cwire}
Cw_dac2 dac2 vss {cwire}
Cw_dac3 dac3 vss {cwire}
Cw_dac4 dac4 vss {cwire}
Cw_prmid prmid vss {cwire}
Cw_upm upm vss {cwire}
Cw_cpm cpm vss {cwire}
Cw_ngate ngate vss {cwire}
Cw_nrmid nrmid vss {cwire}
Cw_dnm dnm vss {cwire}
Cw_pcsu pcsu vss {cwire}
Cw_pcsd pcsd vss {cwire}
Cw_enb enb vss {cwire}
Cw_uon uon vss {cwire}
Cw_uoff uoff vss {cwire}
Cw_don don vss {cwire}
Cw_dnrail dnrail vss {cwire}
Cw_doff doff vss {cwire}
Cw_dump dump vss {cwire}
Cw_ftail ftail vss {cwire}
Cw_fdiode fdiode vss {cwire}

.ends charge_pump
