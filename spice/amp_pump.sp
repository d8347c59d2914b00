.subckt amp_pump dectop decbottom hold en arm vbn vbp vtail vdd vss
* The pump pumps up only while both decisions read below the band and down only while both read
* above it, so a window that a part's offsets turn over still acts as a window.

* inverses
Ntopb_p topb dectop vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; logic, gates only
Ntopb_n topb dectop vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbottomb_p bottomb decbottom vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbottomb_n bottomb decbottom vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nholdb_p holdb hold vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nholdb_n holdb hold vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenb_p enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenb_n enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* window
Nlow_p0 lowp0 dectop vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; both below the band
Nlow_p1 low decbottom lowp0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlow_n0 low dectop vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlow_n1 low decbottom vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlowb_p lowb low vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlowb_n lowb low vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nhigh_p0 highp0 topb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; both above the band
Nhigh_p1 high bottomb highp0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nhigh_n0 high topb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nhigh_n1 high bottomb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nhighb_p highb high vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nhighb_n highb high vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* blanking after enable
* Decisions count only once the ramp has tripped, because the ring and comparator take about 10 ns
* to start after en rises, and after a wake the pump stays idle for that time with vtail held.
Rblank en ramp {150k*rscale} ; the inverter trips about 10 ns after en rises at tt, 15 ns at ss
Cblank ramp vss {100f*cscale}
Nclear ramp enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; empties the ramp at once when en falls
Nreadyb_p readyb ramp vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nreadyb_n readyb ramp vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nready_p0 readyp0 readyb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor of readyb and hold
Nready_p1 ready hold readyp0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nready_n0 ready readyb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nready_n1 ready hold vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* start latch, cleared while arm is low and set once the amplitude is neither both below nor both above
Nsetb_p0 setb ready vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_p1 setb lowb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_p2 setb highb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_p3 setb arm vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_n0 setbn0 ready vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_n1 setbn1 lowb setbn0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_n2 setbn2 highb setbn1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_n3 setb arm setbn2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nentered_p0 entered setb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nentered_p1 entered enteredb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nentered_n0 enteredn0 setb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nentered_n1 entered enteredb enteredn0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenteredb_p0 enteredb arm vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenteredb_p1 enteredb entered vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenteredb_n0 enteredbn0 arm vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenteredb_n1 enteredb entered enteredbn0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* landing, the hold source for about 50 ns after the start slew ends, so the start's overshoot of
* one loop delay returns into the band before the trickle takes over
Rland entered land {800k*rscale}
Cland land vss {100f*cscale}
Nlandclear land enteredb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; empties the timer while the latch is clear
Nlandedb_p landedb land vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlandedb_n landedb land vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nstarted_p started landedb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nstarted_n started landedb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Narmb_p armb arm vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Narmb_n armb arm vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlanding_p0 landingp0 armb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; armed and the timer not yet tripped, so the hold source also adds to the start slew
Nlanding_p1 landing started landingp0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlanding_n0 landing armb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nlanding_n1 landing started vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* steering
Nfastb_p0 fastb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; start slew while armed, enabled and not yet in the band
Nfastb_p1 fastb arm vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_p2 fastb holdb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_p3 fastb enteredb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_n0 fastbn0 en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_n1 fastbn1 arm fastbn0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_n2 fastbn2 holdb fastbn1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_n3 fastb enteredb fastbn2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastup_p0 fastupp0 fastb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastup_p1 fastup lowb fastupp0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastup_n0 fastup fastb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastup_n1 fastup lowb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastupb_p fastupb fastup vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastupb_n fastupb fastup vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastdown_p0 fastdownp0 fastb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastdown_p1 fastdown highb fastdownp0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastdown_n0 fastdown fastb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastdown_n1 fastdown highb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastdownb_p fastdownb fastdown vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastdownb_n fastdownb fastdown vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupb_p0 upb ready vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupb_p1 upb low vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupb_p2 upb landing vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupb_n0 upbn0 ready vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupb_n1 upbn1 low upbn0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupb_n2 upb landing upbn1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nup_p up upb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nup_n up upb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownb_p0 downb ready vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownb_p1 downb high vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownb_p2 downb landing vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownb_n0 downbn0 ready vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownb_n1 downbn1 high downbn0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownb_n2 downb landing downbn1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndown_p down downb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndown_n down downb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickleupb_p0 trickleupb ready vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickleupb_p1 trickleupb low vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickleupb_n0 trickleupbn0 ready vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickleupb_n1 trickleupb low trickleupbn0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickleup_p trickleup trickleupb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickleup_n trickleup trickleupb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickledownb_p0 trickledownb ready vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickledownb_p1 trickledownb high vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickledownb_n0 trickledownbn0 ready vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickledownb_n1 trickledownb high trickledownbn0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickledown_p trickledown trickledownb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickledown_n trickledown trickledownb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* The hold switch opens whenever no source pumps, because at ss and 125 C the off sources leak
* about 45 nA onto vtail (1 mV/us on the hold capacitor).
Nidle_p0 idlep0 trickleup vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidle_p1 idlep1 trickledown idlep0 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidle_p2 idlep2 fastup idlep1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidle_p3 idle fastdown idlep2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidle_n0 idle trickleup vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidle_n1 idle trickledown vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidle_n2 idle fastup vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidle_n3 idle fastdown vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidleb_p idleb idle vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidleb_n idleb idle vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* local references
Ncopyn referencep vbn vss vss nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; 5 uA copy of the vbn diode
Nreferencep referencep referencep vdd vdd pmos_lvt nfin=16 l=80n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; 16 fins and 80 nm keep the hold source in weak inversion near vdd
Ncopyp referencen vbp vdd vdd pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; 5 uA copy of the vbp diode
Nreferencen referencen referencen vss vss nmos_lvt nfin=16 l=80n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; 16 fins and 80 nm, as the p reference

* source gates switched between the bias and the rail
Nupon gateup upb referencep vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupoff gateup up vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickleupon gatetrickleup trickleupb referencep vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickleupoff gatetrickleup trickleup vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfupon gatefastup fastupb vbp vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; two fins drive the wide start source's gate
Nfupoff gatefastup fastup vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ndownon gatedown down referencen vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownoff gatedown downb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickledownon gatetrickledown trickledown referencen vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntrickledownoff gatetrickledown trickledownb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfdownon gatefastdown fastdown vbn vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nfdownoff gatefastdown fastdownb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* sources
* One correction in lock runs the trickle for about one loop delay (2.5 ns at tt), 0.12 mV of vtail
* or about 1 MHz of the ring at 8.6 GHz/V, so the trickle is about a fifth of the landing current.
Nsource pumped gateup vdd vdd pmos_lvt nfin=32 l=80n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 ; landing slew 0.25 mV/ns, twice the local reference
Nsink pumped gatedown vss vss nmos_lvt nfin=32 l=80n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 ; landing slew, twice the local reference
Ntricklesource pumped gatetrickleup vdd vdd pmos_lvt nfin=6 l=80n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; trickle 1.9 uA, 0.05 mV/ns on 40 pF
Ntricklesink pumped gatetrickledown vss vss nmos_lvt nfin=6 l=80n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; trickle, as the source
Nfastsource pumped gatefastup vdd vdd pmos_lvt nfin=18 l=40n asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07 ; 90 uA, the start slew about ten times the landing slew
Nfastsink pumped gatefastdown vss vss nmos_lvt nfin=18 l=40n asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07 ; 90 uA, as the start source

* guarded hold switch
Nhold_n vtail idleb pumped vss nmos_sram nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 ; sram threshold, 24 fins pass 200 uA of start current
Nhold_p vtail idle pumped vdd pmos_sram nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 ; as the n switch, the start current would starve through a longer one

* guard follower, keeps pumped at vtail while idle
Ntail tail vbn vss vss nmos_lvt nfin=1 l=80n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; about 2.5 uA, a low bias keeps the follower's input range near vdd
Ninput mirror vtail tail vss nmos_slvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07 ; low threshold to follow vtail up to 0.63 V at ss
Nfeedback guard guard tail vss nmos_slvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nmirror mirror mirror vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; low threshold and low density leave the output its headroom near vdd
Nout guard mirror vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nguard_n guard idle pumped vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nguard_p guard idleb pumped vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* The three ring tail gates leak about 0.54 nA at 0.63 V at ss, so the capacitor is large for the 2 mV hold.
Chold vtail vss {40p*cscale}

Cw_topb topb vss {cwire}
Cw_bottomb bottomb vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_enb enb vss {cwire}
Cw_lowp0 lowp0 vss {cwire}
Cw_low low vss {cwire}
Cw_lowb lowb vss {cwire}
Cw_highp0 highp0 vss {cwire}
Cw_high high vss {cwire}
Cw_highb highb vss {cwire}
Cw_ramp ramp vss {cwire}
Cw_readyb readyb vss {cwire}
Cw_readyp0 readyp0 vss {cwire}
Cw_ready ready vss {cwire}
Cw_setb setb vss {cwire}
Cw_setbn0 setbn0 vss {cwire}
Cw_setbn1 setbn1 vss {cwire}
Cw_setbn2 setbn2 vss {cwire}
Cw_entered entered vss {cwire}
Cw_enteredb enteredb vss {cwire}
Cw_enteredn0 enteredn0 vss {cwire}
Cw_enteredbn0 enteredbn0 vss {cwire}
Cw_land land vss {cwire}
Cw_landedb landedb vss {cwire}
Cw_started started vss {cwire}
Cw_landingp0 landingp0 vss {cwire}
Cw_armb armb vss {cwire}
Cw_landing landing vss {cwire}
Cw_fastb fastb vss {cwire}
Cw_fastbn0 fastbn0 vss {cwire}
Cw_fastbn1 fastbn1 vss {cwire}
Cw_fastbn2 fastbn2 vss {cwire}
Cw_fastupp0 fastupp0 vss {cwire}
Cw_fastup fastup vss {cwire}
Cw_fastupb fastupb vss {cwire}
Cw_fastdownp0 fastdownp0 vss {cwire}
Cw_fastdown fastdown vss {cwire}
Cw_fastdownb fastdownb vss {cwire}
Cw_upb upb vss {cwire}
Cw_upbn0 upbn0 vss {cwire}
Cw_upbn1 upbn1 vss {cwire}
Cw_up up vss {cwire}
Cw_downb downb vss {cwire}
Cw_downbn0 downbn0 vss {cwire}
Cw_downbn1 downbn1 vss {cwire}
Cw_down down vss {cwire}
Cw_trickleupb trickleupb vss {cwire}
Cw_trickleupbn0 trickleupbn0 vss {cwire}
Cw_trickleup trickleup vss {cwire}
Cw_trickledownb trickledownb vss {cwire}
Cw_trickledownbn0 trickledownbn0 vss {cwire}
Cw_trickledown trickledown vss {cwire}
Cw_idlep0 idlep0 vss {cwire}
Cw_idlep1 idlep1 vss {cwire}
Cw_idlep2 idlep2 vss {cwire}
Cw_idle idle vss {cwire}
Cw_idleb idleb vss {cwire}
Cw_gateup gateup vss {cwire}
Cw_referencep referencep vss {cwire}
Cw_gatetrickleup gatetrickleup vss {cwire}
Cw_gatefastup gatefastup vss {cwire}
Cw_gatedown gatedown vss {cwire}
Cw_referencen referencen vss {cwire}
Cw_gatetrickledown gatetrickledown vss {cwire}
Cw_gatefastdown gatefastdown vss {cwire}
Cw_pumped pumped vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_guard guard vss {cwire}
.ends amp_pump
