.subckt band_driver b0 b1 b2 b3 d0 d1 d2 d3 vdd vss
* channel drives for the three banks, which share them
* the banks' two sides cancel on these nets, so only even-order current flows here
Ninv0n bar0 b0 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 ; minimum: static level only
Ninv0p bar0 b0 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndrv0n d0 bar0 vss vss nmos_lvt nfin=24 l=20n asej=2.203e-14 adej=2.203e-14 psej=7.16e-07 pdej=7.16e-07 ; three banks' unit capacitors, scaled with the bank
Ndrv0p d0 bar0 vdd vdd pmos_lvt nfin=48 l=20n asej=4.406e-14 adej=4.406e-14 psej=1.364e-06 pdej=1.364e-06
Ninv1n bar1 b1 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninv1p bar1 b1 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndrv1n d1 bar1 vss vss nmos_lvt nfin=36 l=20n asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06
Ndrv1p d1 bar1 vdd vdd pmos_lvt nfin=72 l=20n asej=6.61e-14 adej=6.61e-14 psej=2.012e-06 pdej=2.012e-06
Ninv2n bar2 b2 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninv2p bar2 b2 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndrv2n d2 bar2 vss vss nmos_lvt nfin=72 l=20n asej=6.61e-14 adej=6.61e-14 psej=2.012e-06 pdej=2.012e-06 ; scaled with the capacitance it holds
Ndrv2p d2 bar2 vdd vdd pmos_lvt nfin=144 l=20n asej=1.322e-13 adej=1.322e-13 psej=3.956e-06 pdej=3.956e-06
Ninv3n bar3 b3 vss vss nmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ninv3p bar3 b3 vdd vdd pmos_lvt nfin=1 l=20n asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Ndrv3n d3 bar3 vss vss nmos_lvt nfin=144 l=20n asej=1.322e-13 adej=1.322e-13 psej=3.956e-06 pdej=3.956e-06
Ndrv3p d3 bar3 vdd vdd pmos_lvt nfin=288 l=20n asej=2.644e-13 adej=2.644e-13 psej=7.844e-06 pdej=7.844e-06

Cw_bar0 bar0 vss {cwire}
Cw_bar1 bar1 vss {cwire}
Cw_bar2 bar2 vss {cwire}
Cw_bar3 bar3 vss {cwire}
.ends band_driver
