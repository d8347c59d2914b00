.subckt amp_pump dectop decbottom hold en vbn vbp vtail vdd vss
* decision and hold inverses
* The pump pumps up below the band's foot (decbottom low), down above its top (dectop high) and holds
* between them, so the settled loop stops pumping.
Ntopb_p topb dectop vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; logic, gates only
Ntopb_n topb dectop vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbottomb_p bottomb decbottom vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbottomb_n bottomb decbottom vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nholdb_p holdb hold vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nholdb_n holdb hold vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenb_p enb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenb_n enb en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* idle: held, or the amplitude inside the band, where the hold switch opens as in standby, because at
* ss and 125 C the off sources leak about 45 nA onto vtail (1 mV/us on the hold capacitor)
Ninband_pa inband dectop inbanda vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor of dectop and bottomb
Ninband_pb inbanda bottomb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninband_na inband dectop vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninband_nb inband bottomb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidleb_pa idleb hold idleba vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor of hold and inband
Nidleb_pb idleba inband vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidleb_na idleb hold vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidleb_nb idleb inband vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidle_p idle idleb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nidle_n idle idleb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* hold path steering
Nup_pa up hold upa vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor of hold and decbottom: up below the foot
Nup_pb upa decbottom vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nup_na up hold vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nup_nb up decbottom vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupb_p upb up vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupb_n upb up vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndown_pa down hold downa vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor of hold and topb: down above the top
Ndown_pb downa topb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndown_na down hold vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndown_nb down topb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownb_p downb down vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownb_n downb down vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* blanking after enable
Rblank en ramp {150k*rscale} ; the inverter trips about 10 ns after en rises at tt, 15 ns at ss
Cblank ramp vss {100f*cscale}
Nclear ramp enb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; empties the ramp at once when en falls
Nreadyb_p readyb ramp vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nreadyb_n readyb ramp vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nready_p ready readyb readya vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor of readyb and hold, so decisions count only once the pump runs
Nready_ph readya hold vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nready_n ready readyb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nready_nh ready hold vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* set once above the band's foot and once below its top, so the start mode ends as the amplitude
* first enters the band from either side
Nseta_pa setaboveb ready vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nseta_pb setaboveb decbottom vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nseta_na setaboveb ready seta vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nseta_nb seta decbottom vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_pa setbelowb ready vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_pb setbelowb topb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_na setbelowb ready setb vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsetb_nb setb topb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* start latches, cleared while en is low
Nabove_pa above setaboveb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nabove_pb above aboveb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nabove_na above setaboveb abovem vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nabove_nb abovem aboveb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Naboveb_pa aboveb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Naboveb_pb aboveb above vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Naboveb_na aboveb en abovebm vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Naboveb_nb abovebm above vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbelow_pa below setbelowb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbelow_pb below belowb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbelow_na below setbelowb belowm vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbelow_nb belowm belowb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbelowb_pa belowb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbelowb_pb belowb below vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbelowb_na belowb en belowbm vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nbelowb_nb belowbm below vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* start mode
Nrun_pa running above vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; low once both decisions were seen
Nrun_pb running below vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nrun_na running above runm vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nrun_nb runm below vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_pa fastb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_pb fastb holdb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_pc fastb running vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_na fastb en fastm1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_nb fastm1 holdb fastm2 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfastb_nc fastm2 running vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfup_pa fastup fastb fastupa vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor of fastb and decbottom
Nfup_pb fastupa decbottom vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfup_na fastup fastb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfup_nb fastup decbottom vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfupb_p fastupb fastup vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfupb_n fastupb fastup vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfdown_pa fastdown fastb fastdowna vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; nor of fastb and topb
Nfdown_pb fastdowna topb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfdown_na fastdown fastb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfdown_nb fastdown topb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfdownb_p fastdownb fastdown vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfdownb_n fastdownb fastdown vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* local references
Ncopyn referencep vbn vss vss nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; 5 uA copy of the vbn diode
Nreferencep referencep referencep vdd vdd pmos_lvt nfin=16 l=80n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; 16 fins and 80 nm keep the hold source in weak inversion near vdd
Ncopyp referencen vbp vdd vdd pmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; 5 uA copy of the vbp diode
Nreferencen referencen referencen vss vss nmos_lvt nfin=16 l=80n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; 16 fins and 80 nm, as the p reference

* source gates switched between the bias and the rail
Nupon gateup upb referencep vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nupoff gateup up vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfupon gatefastup fastupb vbp vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; two fins drive the wide start source's gate
Nfupoff gatefastup fastup vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ndownon gatedown down referencen vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndownoff gatedown downb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nfdownon gatefastdown fastdown vbn vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Nfdownoff gatefastdown fastdownb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

* sources
* The hold source and sink fins set S = 10 uA / 40 pF = 0.25 mV/ns at tt. Halve S with 16 fins each
* and double it with 64 fins each, with the start sources changed to nine times the hold current.
* The chatter spur grows with S times the square of the loop's delay, so S is kept this low.
Nsource pumped gateup vdd vdd pmos_lvt nfin=32 l=80n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 ; hold slew, twice the local reference
Nsink pumped gatedown vss vss nmos_lvt nfin=32 l=80n asej=2.938e-14 adej=2.938e-14 psej=9.32e-07 pdej=9.32e-07 ; hold slew, twice the local reference
Nfastsource pumped gatefastup vdd vdd pmos_lvt nfin=18 l=40n asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07 ; 90 uA, with the hold source ten times the hold current
Nfastsink pumped gatefastdown vss vss nmos_lvt nfin=18 l=40n asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07 ; 90 uA, with the hold sink ten times the hold current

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
Cw_inband inband vss {cwire}
Cw_inbanda inbanda vss {cwire}
Cw_idleb idleb vss {cwire}
Cw_idleba idleba vss {cwire}
Cw_idle idle vss {cwire}
Cw_bottomb bottomb vss {cwire}
Cw_holdb holdb vss {cwire}
Cw_enb enb vss {cwire}
Cw_up up vss {cwire}
Cw_upa upa vss {cwire}
Cw_upb upb vss {cwire}
Cw_down down vss {cwire}
Cw_downa downa vss {cwire}
Cw_downb downb vss {cwire}
Cw_ramp ramp vss {cwire}
Cw_readyb readyb vss {cwire}
Cw_ready ready vss {cwire}
Cw_readya readya vss {cwire}
Cw_setaboveb setaboveb vss {cwire}
Cw_seta seta vss {cwire}
Cw_setbelowb setbelowb vss {cwire}
Cw_setb setb vss {cwire}
Cw_above above vss {cwire}
Cw_abovem abovem vss {cwire}
Cw_aboveb aboveb vss {cwire}
Cw_abovebm abovebm vss {cwire}
Cw_below below vss {cwire}
Cw_belowm belowm vss {cwire}
Cw_belowb belowb vss {cwire}
Cw_belowbm belowbm vss {cwire}
Cw_running running vss {cwire}
Cw_runm runm vss {cwire}
Cw_fastb fastb vss {cwire}
Cw_fastm1 fastm1 vss {cwire}
Cw_fastm2 fastm2 vss {cwire}
Cw_fastup fastup vss {cwire}
Cw_fastupa fastupa vss {cwire}
Cw_fastupb fastupb vss {cwire}
Cw_fastdown fastdown vss {cwire}
Cw_fastdowna fastdowna vss {cwire}
Cw_fastdownb fastdownb vss {cwire}
Cw_gateup gateup vss {cwire}
Cw_gatefastup gatefastup vss {cwire}
Cw_gatedown gatedown vss {cwire}
Cw_gatefastdown gatefastdown vss {cwire}
Cw_pumped pumped vss {cwire}
Cw_referencep referencep vss {cwire}
Cw_referencen referencen vss {cwire}
Cw_tail tail vss {cwire}
Cw_mirror mirror vss {cwire}
Cw_guard guard vss {cwire}
.ends amp_pump
