.subckt current_comparator inorm iref a0 a1 a2 dec vbn vdd vss
* detector current into the decision node
Nnormdiode inorm inorm vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07 ; slvt and 16 fins leave the followers 0.4 V of drain at 50 uA
Nnormmirror decide inorm vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07

* replica current folded to a sink
Nrepdiode iref iref vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nrepmirror fold iref vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07
Nfolddiode fold fold vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nfoldmirror decide fold vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07

* amplitude target, 2.5 uA a code step
Ntarget2 t2 vbn vss vss nmos_lvt nfin=2 l=40n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; 10 uA, code 4 is the 200 mV target
Nswitch2 decide a2 t2 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07
Ntarget1 t1 vbn vss vss nmos_lvt nfin=1 l=40n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; 5 uA
Nswitch1 decide a1 t1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ntarget0 t0 vbn vss vss nmos_lvt nfin=1 l=80n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; about 2.5 uA from the doubled length
Nswitch0 decide a0 t0 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* second stage, balanced when decide sits at the fold diode's voltage
* it copies the fold diode and its load copies the replica current, so its threshold tracks the first stage
Nsecond second decide vss vss nmos_lvt nfin=8 l=40n asej=7.344e-15 adej=7.344e-15 psej=2.84e-07 pdej=2.84e-07
Nsecondload second iref vdd vdd pmos_slvt nfin=16 l=40n asej=1.469e-14 adej=1.469e-14 psej=5e-07 pdej=5e-07

* rail-to-rail decision, high when the ring is above target
Ndecn dec second vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; 2 fins drive the pump switches
Ndecp dec second vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07

Cw_decide decide vss {cwire}
Cw_second second vss {cwire}
Cw_fold fold vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
.ends current_comparator
