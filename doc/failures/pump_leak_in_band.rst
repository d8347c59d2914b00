Amplitude pump leakage inside the band at ss
============================================

With the first form of the deadband, the pump inside the band turned both hold sources off but left
its hold switch closed. The pump bench's in-band deck (vtail forced, decisions inside the band, signoff
sim at ss, run /work/runs/s22/vco_ss, schematic) read 42 to 49 nA of leakage onto vtail at 125 C,
102 mV over 100 us on the 40 pF hold capacitor, against 0.04 to 0.54 nA held. The off 32-fin and
18-fin lvt sources leak about 1.4 nA a fin there, which did not matter while one source always ran.

Fix: the pump opens its guarded hold switch whenever it is idle, that is held or with the amplitude
inside the band (idle = hold or (not dectop and decbottom)), so in the band vtail sees only the
leakage that standby sees. The pump bench prints the in-band droop beside the held one.
