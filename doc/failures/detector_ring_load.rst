Detector followers slow the ring
================================

The threshold-flat detector put six 500-fin lvt followers on the ring's outputs. An ac run of the
amp_threshold bench read 11.2 fF on each output at tt. In a short oscillator study deck at tt (band
15, vctrl 0.45 V, vtail held at 0.424 V) the ring ran at 6.29 GHz with these followers against
6.86 GHz with the first detector's 4-fin followers, 8.4% slower, which puts the top of band 15 below
6.6 GHz.

The followers were cut to 290 fins on 17.2 kohm, so their density and the detector's law stay as
they were. The load fell to 6.5 fF a phase (6.1 fF at ss, 7.0 fF at ff) and the same deck ran at
6.52 GHz, 5.0% below the first detector. Scaled to the 6.96 GHz that the vco bench reads for band
15's top with the first detector, that is about 6.61 GHz, just inside the band. The smaller
followers raised the threshold sigma at tt from 0.63% to 0.69%.
