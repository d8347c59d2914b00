Whole loop stopped at the first edge after the phase step
=========================================================

The whole transistor loop at tt ran through its preset, trim and alignment, tracked the reference
for three cycles, and then stopped in ngspice ("timestep too small", named at the reference input)
at the first reference edge after the 100 ps step. Trapezoidal and gear integration, 100 ohm and
2 fF or 1 kohm and 10 fF on the reference, itl4 = 100, gmin = 1e-10, reltol = 1e-4 and the kit
cells' full parasitic networks all stopped at the same edge or one edge earlier.

The cause was the integration step, not the circuit. With a 5 ps largest step a Newton iterate
turns NaN at the pfd's reset release. The OSDI BSIM-CMG devices read their bias from the last
iterate, so every retry starts from NaN and the run ends at whichever free node comes first. The
reference input named in the message is innocent. Circuit changes only moved the stop to another
reset edge.

Every deck of the loop bench now takes a 2.5 ps largest step, its preset oscillator runs included,
and the loop runs through.

At ff the same stop returns with the 2.5 ps step. In the CI run the preset, trim and align runs
passed, and the loop slice stopped at 55 ns, about 14 ns after the phase step, again named at the
reference input. This is open and stands in pending under lock_corners.
