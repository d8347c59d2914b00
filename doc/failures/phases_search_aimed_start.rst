Phases band search started at an aimed vtail
============================================

To save the start slew's 30 to 40 ns, the band search's settling run was started at a vtail aimed at
the target amplitude by a line through two runs of the top band held at 0.5 and 0.45 V. At tt the
aim was 0.3988 V against a settled level near 0.428 V. The run's amplitude started at 171 mV and
rose only at the landing slew (0.30 mV/ns), and it read 191.7 mV at 0.4132 V when its ten parts ran
out after 82 ns, so the bench stopped (signoff sim run /work/runs/s25/phases/tt2, schematic). At ff
the aim was 0.346 V against a settled 0.402 V, and the run took 50 ns, no less than from 0.5 V (run
/work/runs/s25/phases/ff). At ss (aim 0.511 V, run /work/runs/s25/phases/ss) it took 74 ns.

Cause: the run starts from the held run's state at 0.5 V, whose amplitude lies above the band. With
vtail set lower, the amplitude fell through the band in the first nanoseconds and set the start
latch, so the start slew ended at once and the landing slew carried the rest. The amplitude also
bends over as vtail rises, so a line through 0.45 and 0.5 V aims low at tt and ff.

Fix: the settling run starts again from the top band's state at 0.5 V, so the start slew runs until
the amplitude comes down into the band.
