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

Fix: Cz is raised from 14 to 17 pF, which moves the zero down by the same ratio, and the register
table is regenerated from the same typical tuning for the new filter. The model bench then reads
pm_min_deg 64.16, 61.10 and 59.55 at tt, ss and ff, with bandwidths of 7.68 to 8.99, 8.27 to 11.24
and 6.60 to 8.29 MHz (signoff sim runs /work/runs/s30/model17_tt, model17_ss and model17_ff). The same
sweep with the model alone on the ff parameters and tables regenerated for 15, 16 and 18 pF read 57.0,
58.3 and 60.6 degrees (scratch runs in /work/runs/s30/cz). The pump's reference current taken as a
fixed voltage across a resistor of the filter's kind, so that Icp times R holds over the corners, is
still not built.
