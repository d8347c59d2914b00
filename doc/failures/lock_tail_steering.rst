Loop at tt lost lock_typical with the reworked ring
===================================================

With the reworked ring the whole transistor loop at tt (loop_phase, clean-clone CI run of commit
769b4a1, schematic) preset itself to band 13 at vctrl 0.414 V and pump code 3. After the 100 ps
reference step the feedback error swung to 472 ps late near 100 ns and was still 62 ps late at
the end of the 300 ns run, so the largest error over the last 16 cycles was 131 ps against 10 ps.
The first ring's loop had settled to 4.13 ps in the same bench.

The vco bench of the same run reads df/dvtail at 0.76 times the local gain at tt, where a study of
the ring alone had read 0.34. vtail is held for the deck's first 20 ns and then released, and the
amplitude loop swings it by about 12 mV over the next 26 ns, which moves the ring by tens of MHz
while the pump corrects a few MHz a nanosecond. This is review finding DR14 again. The fix is a
tail sensitivity under 0.25 of the local gain at every corner, with a vtail-independent form of the
compensation, before the ring is judged in the loop again. It was not attempted in this release.
