.subckt prescaler clk mod_inb p en out mod_out vdd vss

* toggle flip-flop, out = not(out or (mod and p)), held low while en is low
* the clocked device sits next to n1q, so the stack's own charge cannot reach n1q while clk is high
Npq_q xq1 out vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; three-high pull-up, 2 fins to charge n1q within half a period
Npq_mod xq2 mod xq1 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; same as the stack it sits in
Npq_p xq2 p xq1 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; same as the stack it sits in
Npq_clk1 n1q clk xq2 vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; same as the stack it sits in
Nnq_q n1q out vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; single pull-down is fast enough
Nnq_p n1q p xq3 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static input next to n1q, so xq3's charge cannot reach it while p is low
Nnq_mod xq3 mod vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; swallow path has a whole period
Npq_clk2 n2q clk vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; precharge has half a period
Nnq_n1 n2q n1q xq4 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; three-high evaluate stack sets the toggle rate
Nnq_clk2 xq4 clk xq5 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; three-high evaluate stack sets the toggle rate
Nnq_en xq5 en vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; reset in the evaluate stack so release waits for a clk edge
Npq_out out n2q vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; drives the next cell's clock and both first stages
Nnq_clk3 out clk xq6 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; matches the pull-up
Nnq_out xq6 n2q vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; matches the pull-up

* modulus flip-flop, mod = out and not mod_inb, built from the inverted inputs so mod rests low
Npm_qb xm1 outb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; mod_inb settles a whole period ahead
Npm_mib xm2 mod_inb xm1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; mod_inb settles a whole period ahead
Npm_clk1 n1m clk xm2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; mod_inb settles a whole period ahead
Nnm_qb n1m outb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Nnm_mib n1m mod_inb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Npm_clk2 n2m clk vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; precharge has half a period
Nnm_n1 n2m n1m xm4 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; light load on n2m
Nnm_clk2 xm4 clk vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; light load on n2m
Npm_out mod n2m vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives one first stage and the buffer
Nnm_clk3 mod clk xm6 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the pull-up
Nnm_out xm6 n2m vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; matches the pull-up

* complement of out
Npi_q outb out vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, keeps the load on out small
Nni_q outb out vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, keeps the load on out small

* output buffer, held low while en is low
* mod floats near mid-rail after a uic start until the first clk edge, so en gates the buffer to keep fb quiet
Npb_1 modb mod vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, keeps the load on mod small
Npb_en modb en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, static
Nnb_1 xb1 mod vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, keeps the load on mod small
Nnb_en modb en xb1 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, static
Npb_2 mod_out modb vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; drives the phase detector input and its wire
Nnb_2 mod_out modb vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; drives the phase detector input and its wire

Cw_xq1 xq1 vss {cwire}
Cw_xq2 xq2 vss {cwire}
Cw_xq3 xq3 vss {cwire}
Cw_xq4 xq4 vss {cwire}
Cw_xq5 xq5 vss {cwire}
Cw_xq6 xq6 vss {cwire}
Cw_n1q n1q vss {cwire}
Cw_n2q n2q vss {cwire}
Cw_xm1 xm1 vss {cwire}
Cw_xm2 xm2 vss {cwire}
Cw_xm4 xm4 vss {cwire}
Cw_xm6 xm6 vss {cwire}
Cw_n1m n1m vss {cwire}
Cw_n2m n2m vss {cwire}
Cw_mod mod vss {cwire}
Cw_modb modb vss {cwire}
Cw_outb outb vss {cwire}
Cw_xb1 xb1 vss {cwire}
.ends prescaler
