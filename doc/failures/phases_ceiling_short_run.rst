Phases ceiling read from a short held run
=========================================

The ring's ceiling (its amplitude with vtail held at vdd at the 5 GHz point) was first read from a
held run of 5 ns, started from the state of the held run at the aimed vtail, over its last 3 ns. At
tt it read 152% of the target (signoff sim run /work/runs/s29/phases/v1_tt, schematic), while the
amplitude was still falling by about 13 mV a nanosecond through the window.

Cause: the step of vtail from 0.424 V to vdd moves the output common mode, and cm_feedback takes
about 8 ns to bring it back (its lift node sits on 200 fF). The amplitude rose to 318 mV in the
first 2 ns and fell to 278 mV as the common mode returned. The same run continued to 24 ns read
278.1 mV (139%) from 9 ns on (scratch run /work/runs/s29/phases/scratch/ceiling_tt).

Fix: the ceiling run takes 14 ns and is read over its last 4 ns, and the bench prints the change of
the amplitude between the halves of that window (ceiling_change_pct).
