.subckt div_cell clk mod_inb extend p en out mod_outb vdd vss

* toggle flip-flop, out = not(out or (mod and p))
Npq_c1 xq clk yq1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, next to xq so stack charge cannot reach it
Npq_q yq1 out yq2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, cells run at half the input rate
Npq_m yq2 mod vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, cells run at half the input rate
Npq_p yq2 p vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, cells run at half the input rate
Nnq_q xq out vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Nnq_p xq p yq3 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static input next to xq, so mod cannot couple into it
Nnq_m yq3 mod vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, swallow path has a whole period
Npq_c2 zq clk vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; precharge has half a period
Nnq_x zq xq yq5 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Nnq_c2 yq5 clk vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Npq_o out zq vdd vdd pmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; clocks the next cell
Nnq_c3 out clk yq4 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; matches the pull-up
Nnq_o yq4 zq vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; matches the pull-up

* modulus flip-flop, mod = out and (mod_in or not extend)
* mod_outb is taken from the precharged node, so it is valid while clk is high and idles high while
* clk is low, which is all the previous stage samples
Npm_c1 xm clk ym1 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, next to xm so stack charge cannot reach it
Npm_q ym1 outb ym2 vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, inputs settle a whole period ahead
Npm_i ym2 mod_inb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, inputs settle a whole period ahead
Npm_e ym2 extend vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, inputs settle a whole period ahead
Nnm_q xm outb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Nnm_e xm extend ym3 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; static input next to xm, so mod_inb cannot couple into it
Nnm_i ym3 mod_inb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Npm_c2 mod_outb clk vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; precharge has half a period
Nnm_x mod_outb xm ym5 vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; settles before out falls and pulls xm low
Nnm_c2 ym5 clk vss vss nmos_lvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; settles before out falls and pulls xm low
Npm_o mod mod_outb vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, drives the toggle gate only
Nnm_c3 mod clk ym4 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum
Nnm_o ym4 mod_outb vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum

* complement of out
Npi_q outb out vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, keeps the load on out small
Nni_q outb out vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, keeps the load on out small

* reset, asynchronous because clk stops low while en is low
Npi_r rst en vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, static
Nni_r rst en vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum, static
Nnr_q out rst yq4 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; zq is precharged while clk is low, so out falls
Nnr_m mod rst ym4 vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; mod_outb is precharged while clk is low, so mod falls

Cw_xq xq vss {cwire}
Cw_zq zq vss {cwire}
Cw_yq1 yq1 vss {cwire}
Cw_yq2 yq2 vss {cwire}
Cw_yq3 yq3 vss {cwire}
Cw_yq4 yq4 vss {cwire}
Cw_yq5 yq5 vss {cwire}
Cw_ym5 ym5 vss {cwire}
Cw_xm xm vss {cwire}
Cw_ym1 ym1 vss {cwire}
Cw_ym2 ym2 vss {cwire}
Cw_ym3 ym3 vss {cwire}
Cw_ym4 ym4 vss {cwire}
Cw_mod mod vss {cwire}
Cw_outb outb vss {cwire}
Cw_rst rst vss {cwire}
.ends div_cell
