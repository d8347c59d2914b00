Amplitude threshold against temperature and mismatch
====================================================

Large followers are needed for a threshold sigma under 0.7%, and at the currents the budget allows
they run in weak inversion. The six followers on one source node then settle where the mean of six
exponentials equals the load current, so the detector reads nVT ln I0(a/nVT) above its replica for a
single-ended peak a. In a study deck (ideal sinusoids, 500-fin lvt followers) 200 mV of differential
peak read 58.8, 52.6 and 44.5 mV above the replica at -40, 25 and 125 C, and ss read 44.3 mV, so a
fixed target would follow temperature while process hardly enters.

The target is now the threshold difference of an sram device on the detector and an rvt device on
the replica in one differential pair. At 10 nA a fin and equal density that difference read 79.5 to
80.0 mV at tt, ss, ff, -40 C and 125 C.
The sram device carries about three times the fins (11950 against 4000), which takes a term
proportional to absolute temperature off it and matches the detector's law. Doubling the pair's
current density at fixed fins raised its offset by 1.7 mV at 125 C and 2.3 mV at ss, about 2% of
threshold. The pair was halved in fins at the same current to speed the comparison, and the sram
device's fin count was then trimmed to centre the threshold again at tt, ss and ff.

With every device mismatched, the operating point of one seed at -40 C failed in ngspice (timestep
too small at vbn). The amp_threshold deck now ramps its supplies from zero and starts with uic.
