Settling run started away from its settled error
================================================

A loop with fixed charge on its filter settles with the feedback edge off the reference by that
charge over the pump current, so a settling run whose reference is placed on the feedback edges
does not start in lock. The settling run therefore places its reference at an error estimated from a
short closed-loop run at zero error (`settle_offset`, twelve reference cycles).

The first estimate took vctrl's drift between reference edges for the fixed charge. In signoff sim
run /work/runs/s29/loop/tt1 (tt, schematic, pump code 2) it read -0.023 fC a cycle, so +2.8 ps, while
the settling run's edges then fell by about 0.35 ps a cycle before the step and were still falling
at -6.8 ps 400 ns after it, toward about -9 ps by a fit of the tail. pre_step_err_ps read 8.87 ps
against the 5 ps budget.

Cause: the readings held two things other than the fixed charge. The pump's enable and the clamp's
release leave a kick on Cp that relaxes into Cz through the filter resistor over several cycles
(R Cp Cz/(Cp + Cz) is 5.3 ns at tt), and the edge error that the fixed charge builds up adds its own
pump charge each cycle, so vctrl's drift mostly showed the loop's answer to its start.

Fix: the estimate reads the filter's whole charge (Cz times its node plus Cp times vctrl) halfway
between edges, and takes each cycle's edge error times the nominal pump current off its change. The
mean of what is left is the fixed charge.
