.subckt cap_bank outp outn d0 d1 d2 d3 vdd vss
* band capacitors are the varactor's device, so step and fine range track over corners.
* a drive at vdd lifts the channel and leaves only the overlap capacitance (higher band)
Ncap0p d0 outp d0 d0 nmos_slvt nfin=18 l=100n asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07 ; 100n length: the on capacitance grows with area while the off overlap stays, 18 fins switch about 3.5 fF
Ncap0n d0 outn d0 d0 nmos_slvt nfin=18 l=100n asej=1.652e-14 adej=1.652e-14 psej=5.54e-07 pdej=5.54e-07
Ncap1p d1 outp d1 d1 nmos_slvt nfin=36 l=100n asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06
Ncap1n d1 outn d1 d1 nmos_slvt nfin=36 l=100n asej=3.305e-14 adej=3.305e-14 psej=1.04e-06 pdej=1.04e-06
Ncap2p d2 outp d2 d2 nmos_slvt nfin=72 l=100n asej=6.61e-14 adej=6.61e-14 psej=2.012e-06 pdej=2.012e-06
Ncap2n d2 outn d2 d2 nmos_slvt nfin=72 l=100n asej=6.61e-14 adej=6.61e-14 psej=2.012e-06 pdej=2.012e-06
Ncap3p d3 outp d3 d3 nmos_slvt nfin=144 l=100n asej=1.322e-13 adej=1.322e-13 psej=3.956e-06 pdej=3.956e-06
Ncap3n d3 outn d3 d3 nmos_slvt nfin=144 l=100n asej=1.322e-13 adej=1.322e-13 psej=3.956e-06 pdej=3.956e-06
.ends cap_bank
