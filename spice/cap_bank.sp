.subckt cap_bank outp outn d0 d1 d2 d3 vdd vss
* band capacitors are the varactor's device, so step and fine range track over corners
* a drive at vdd lifts the channel and leaves only the overlap capacitance (higher band)
Ncap0p d0 outp d0 d0 nmos_slvt nfin=116 l=100n asej=1.065e-13 adej=1.065e-13 psej=3.2e-06 pdej=3.2e-06 ; unit step, the fine range spans about 1.7 of them
Ncap0n d0 outn d0 d0 nmos_slvt nfin=116 l=100n asej=1.065e-13 adej=1.065e-13 psej=3.2e-06 pdej=3.2e-06
Ncap1p d1 outp d1 d1 nmos_slvt nfin=232 l=100n asej=2.13e-13 adej=2.13e-13 psej=6.332e-06 pdej=6.332e-06
Ncap1n d1 outn d1 d1 nmos_slvt nfin=232 l=100n asej=2.13e-13 adej=2.13e-13 psej=6.332e-06 pdej=6.332e-06
Ncap2p d2 outp d2 d2 nmos_slvt nfin=464 l=100n asej=4.26e-13 adej=4.26e-13 psej=1.26e-05 pdej=1.26e-05
Ncap2n d2 outn d2 d2 nmos_slvt nfin=464 l=100n asej=4.26e-13 adej=4.26e-13 psej=1.26e-05 pdej=1.26e-05
Ncap3p d3 outp d3 d3 nmos_slvt nfin=928 l=100n asej=8.519e-13 adej=8.519e-13 psej=2.512e-05 pdej=2.512e-05
Ncap3n d3 outn d3 d3 nmos_slvt nfin=928 l=100n asej=8.519e-13 adej=8.519e-13 psej=2.512e-05 pdej=2.512e-05

* fixed capacitance
* always inverted, it holds the top band below 8 GHz
Nfixp vss outp vss vss nmos_slvt nfin=175 l=100n asej=1.606e-13 adej=1.606e-13 psej=4.793e-06 pdej=4.793e-06
Nfixn vss outn vss vss nmos_slvt nfin=175 l=100n asej=1.606e-13 adej=1.606e-13 psej=4.793e-06 pdej=4.793e-06
.ends cap_bank
