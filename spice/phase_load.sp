.subckt phase_load in vdd vss
* the divider's clock input seen by ph0, repeated on the other five phases
Nload_n vss in vss vss nmos_lvt nfin=6 l=20n asej=5.508e-15 adej=5.508e-15 psej=2.3e-07 pdej=2.3e-07 ; six n fins of clocked gates in the prescaler
Nload_p vdd in vdd vdd pmos_lvt nfin=5 l=20n asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 ; five p fins of clocked gates in the prescaler
.ends phase_load
