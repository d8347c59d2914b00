Phase margin at ff under the row
================================

The model bench at ff (signoff sim run /work/runs/s29/modelbench/ff2, block figures from the schematic,
loop figures from the model) reads a least phase margin of 54.56 degrees against the 55 degree row, for
ratio 10 in band 11. There the local gain is 3.54 GHz/V, the register table gives code 3, and the pump
delivers 10.85 uA, so the loop crosses at 4.20 MHz. The filter's zero follows R times Cz, which is 0.64
of nominal at ff, and moves from 1.42 to 2.22 MHz, so the crossover lies only 1.9 times above the zero.
Every ratio at ff reads between 54.6 and 57.0 degrees, against 60.4 to 62.2 at ss and 61.6 to 61.9 at tt.

Cause: the pump's current comes from the bias cell's beta multiplier. At code 3 it reads 10.85 uA at ff
against 10.18 uA at tt (run /work/runs/s29/modelbench/tt2), 6.6% more while the resistors fall by 20%,
so Icp times R falls by 15%. The code table is built from typical figures and cannot follow the
corner (DR29, DR41).

Fix, not yet made: the pump's reference current taken as a fixed voltage across a resistor of the
filter's kind, so that Icp times R and the crossover's place above the zero hold over the corners, and
Cz raised to about 17 pF if the margin at ff is still short.
