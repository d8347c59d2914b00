.subckt pfd ref fb en up dn upb dnb skew vdd vss

* matched receivers
Xrefa vss vdd ref refa INVx1_ASAP7_75t_R
Xrefb vss vdd refa refr INVx2_ASAP7_75t_R
Xfba vss vdd fb fba INVx1_ASAP7_75t_R
Xfbb vss vdd fba fbr INVx2_ASAP7_75t_R

* detector flip-flops, d low and reset tied high
* the pulses are ended through set, because the kit's set reaches qn about 25 ps sooner than its reset
Xffup vss vdd refr vss vdd setn qnup DFFASRHQNx1_ASAP7_75t_R
Xffdn vss vdd fbr vss vdd setn qndn DFFASRHQNx1_ASAP7_75t_R

* outputs for the pump switches
Xupbo vss vdd qnup upb INVx2_ASAP7_75t_R
Xupc vss vdd qnup upx INVx1_ASAP7_75t_R
Xupo vss vdd upx up INVx2_ASAP7_75t_R
Xdnbo vss vdd qndn dnb INVx2_ASAP7_75t_R
Xdnc vss vdd qndn dnx INVx1_ASAP7_75t_R
Xdno vss vdd dnx dn INVx2_ASAP7_75t_R

* reset path
Xenb vss vdd en enb INVx1_ASAP7_75t_R
Xrsup vss vdd upb en upg NAND2xp5_ASAP7_75t_R
Xrsdn vss vdd dnb en dng NAND2xp5_ASAP7_75t_R
Xrsnd vss vdd upg dng setn NAND2xp5_ASAP7_75t_R
Xrsnd2 vss vdd upg dng setn NAND2xp5_ASAP7_75t_R

* skew window, an inverter and a nand of the reset path's cells
Xwin vss vdd upx dnx lead NAND2xp5_ASAP7_75t_R

* lead sampled when the later input arrives, held through the cycle
Xckn vss vdd qnup qndn bothn NAND2xp5_ASAP7_75t_R
Nckn both bothn vss vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives two gates
Nckp both bothn vdd vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives two gates
Nsmtn lead bothn smaster vss nmos_rvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; setup well inside the window
Nsmtp lead both smaster vdd pmos_rvt nfin=3 l=20n asej=2.754e-15 adej=2.754e-15 psej=1.49e-07 pdej=1.49e-07 ; setup well inside the window
Nsmin smasterb smaster vss vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives the slave write only
Nsmip smasterb smaster vdd vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives the slave write only
Nsstn smasterb both sslave vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; overpowers the slave keeper
Nsstp smasterb bothn sslave vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; overpowers the slave keeper
Nssin sampled sslave vss vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives the capture latch
Nssip sampled sslave vdd vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives the capture latch
Nsskn sslave sampled vss vss nmos_rvt nfin=1 l=100n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; weak keeper, written through the gate
Nsskp sslave sampled vdd vdd pmos_rvt nfin=1 l=100n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; weak keeper, written through the gate
Nsclr sslave en vdd vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; clears while en is low, slave is then opaque

* capture at the falling edge of the received reference
Ncmtn sampled refr cmaster vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; overpowers the master keeper
Ncmtp sampled refa cmaster vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; overpowers the master keeper
Ncmin cmasterb cmaster vss vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives the slave write
Ncmip cmasterb cmaster vdd vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; drives the slave write
Ncmkn cmaster cmasterb vss vss nmos_rvt nfin=1 l=100n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; weak keeper, written through the gate
Ncmkp cmaster cmasterb vdd vdd pmos_rvt nfin=1 l=100n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; weak keeper, written through the gate
Ncstn cmasterb refa cslave vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; overpowers the slave keeper
Ncstp cmasterb refr cslave vdd pmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; overpowers the slave keeper
Ncskn cslave skew vss vss nmos_rvt nfin=1 l=100n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; weak keeper, written through the gate
Ncskp cslave skew vdd vdd pmos_rvt nfin=1 l=100n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; weak keeper, written through the gate

* skew output, nor with enb so it is low while en is low
Nsoen skew cslave vss vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; a few femtofarads in a half period
Nsoe skew enb vss vss nmos_rvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; same as its pair
Nsopn skewstack enb vdd vdd pmos_rvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; two in series match one nmos
Nsops skew cslave skewstack vdd pmos_rvt nfin=2 l=20n asej=1.836e-15 adej=1.836e-15 psej=1.22e-07 pdej=1.22e-07 ; two in series match one nmos

* wire load
Cw_refa refa vss {cwire}
Cw_refr refr vss {cwire}
Cw_fba fba vss {cwire}
Cw_fbr fbr vss {cwire}
Cw_qnup qnup vss {cwire}
Cw_qndn qndn vss {cwire}
Cw_upx upx vss {cwire}
Cw_dnx dnx vss {cwire}
Cw_enb enb vss {cwire}
Cw_upg upg vss {cwire}
Cw_dng dng vss {cwire}
Cw_setn setn vss {cwire}
Cw_lead lead vss {cwire}
Cw_bothn bothn vss {cwire}
Cw_both both vss {cwire}
Cw_smm smaster vss {cwire}
Cw_smmb smasterb vss {cwire}
Cw_sms sslave vss {cwire}
Cw_smq sampled vss {cwire}
Cw_cpm cmaster vss {cwire}
Cw_cpmb cmasterb vss {cwire}
Cw_cps cslave vss {cwire}
Cw_sox skewstack vss {cwire}

.ends pfd
