* capacitance the detector puts on one ring output at 5 GHz
.include amp_threshold_param.sp

Vdd vdd 0 {vdd}
Ibn 0 vbn 10u
Nbn vbn vbn 0 0 nmos_lvt nfin=2 l=40n
V0 o0 0 dc {cm} ac 1
V1 o1 0 {cm}
V2 o2 0 {cm}
V3 o3 0 {cm}
V4 o4 0 {cm}
V5 o5 0 {cm}
Va2 a2 0 {vdd}
Va1 a1 0 0
Va0 a0 0 0

Xdetector o0 o1 o2 o3 o4 o5 cm det rep vdd 0 norm_detector
Xreference det rep a0 a1 a2 outd outr vbn vdd 0 amp_reference
Xcomparator outd outr vbn dectop decbottom vdd 0 current_comparator

.ac lin 1 5g 5g

.control
run
let load = -imag(i(V0))/(2*pi*5e9)
print load
.endc
.end
