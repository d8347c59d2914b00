CI slower with one simulation a bench
=====================================

In the clean-clone CI run of commit 59c2c8c the loop benches at ss and ff started about 15 minutes
in, because signoff starts its benches in the order of the limits file's rows, eight at a time, and
the vco, phases and model benches come first. The run took 47 minutes and 245 CPU minutes.

Two changes were tried together to start the loop benches earlier: each of signoff's benches ran one
simulation at a time instead of two or three, and the block benches that make check runs beside
signoff ran at the lowest priority. In the clean-clone CI run of commit b50d935 the first benches took
longer, the loop benches at ss and ff still started about 20 minutes in, and the block benches at the
lowest priority ran on beside the loop benches to the end. Its benches ended 49 minutes in, against 36, and every bench's
CPU time rose, the loop benches' by 34 to 46% (2436, 2435 and 2652 CPU s against 1664, 1755 and 1933),
to 277 CPU minutes before the faults' reruns, because more simulations shared the cores' execution units for longer.

Cause: the CPU seconds that a bench prints grow with the number of simulations that run at once on
the machine, and the loop benches' start is set by the first benches' wall time, which fewer
simulations a bench lengthened.

Fix: both changes were taken out. A start of the loop benches ahead of the others needs the loop
benches themselves to be shorter, or their rows earlier in the limits file, which is locked.
