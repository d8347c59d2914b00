Amplitude pump slew ratio and held droop near vdd at ss (open)
==============================================================

The three ring tail gates (nmos_slvt, 80 fins, 40 nm) draw about 0.54 nA of gate current from vtail
at 0.63 V at ss, and 0.52 nA at 0.625 V. That current alone droops 2 pF by 27 mV in 100 us, so no
guard on the pump can meet the 2 mV hold on the old capacitor. The hold capacitor was raised to
40 pF, and the hold current to 20 uA to keep the hold slew at 0.5 mV/ns. The start current is then
200 uA, which sets a 24-fin hold switch.

Two budgets are still missed at ss. The figures come from bench/amp_pump.py on the schematic, run
outside signoff with the ss header of run /work/runs/pump/pfd-ss and hand-made tt and ff headers of
the same form (run folders /work/runs/pump/amp_pump-tt and amp_pump-ss for the last row).

| attempt | up/down slew ratio, tt | ratio, ss | droop in 100 us, ss |
|---|---|---|---|
| 4-fin 40 nm sources on the bias diodes, 16-fin rvt switch, 5-transistor guard on 10 uA | 1.65 | 1.88 | 10.6 mV |
| 16-fin 80 nm sources on local 4-fin references, 16-fin sram switch, slvt guard (dc study only) | not run | 1.66 | 2.2 mV at 0.625 V |
| 64-fin 80 nm sources on local 16-fin references, 24-fin sram switch | 1.26 | 1.40 | 3.6 mV |
| as above, guard with 8-fin inputs, 16-fin loads and a 2.5 uA tail | 1.26 | 1.40 | 2.8 mV |

The ratio is set by the up source near vdd - 0.1 V. At 125 C the thermal voltage is 34 mV, and the
source keeps only about 85 mV after the 14 mV across the hold switch, so it gives 15.4 uA against the
sink's 21.6 uA. The sink's own current also rises about 10% from vtail = 0.2 V to the top. Longer
sources (160 nm at the same fins) made the top worse. The droop figure is the worst over held levels
up to vdd - 0.03 V, and it is set near vdd, where the off pmos hold switch has its gate only 35 mV
above its source and the guard follower falls 10 to 13 mV below vtail for lack of headroom.

The pump module now reads the slews and the leakage from stepped transients with ideal 10 uA
references, because the operating point of several pump copies fails at ff, and gives figures at
every corner. With the hold slew halved for the chatter spur (32-fin hold sources, 18-fin start
sources, failure note: Amplitude loop chatter spur with the threshold-flat comparator) it read a
ratio of 1.21, 1.27 and 1.19 and a droop of 1.11, 2.92 and 1.21 mV at tt, ss and ff, with hold slews
of 0.26, 0.22 and 0.33 mV/ns up and start slews of 2.5, 2.0 and 3.2 mV/ns (bench/amp_pump.py run
outside signoff with the corner headers of signoff sim, folders /work/runs/int/hpump-tt, -ss and
-ff).

Likely fixes are a replica-biased up source whose reference branch sees the pump's output voltage,
and a hold that drives vtail from a buffer of a separate, lightly loaded storage node, so that the
tail gates no longer load the capacitor. The first form of the pump module's deck found no operating point at ff (timestep too small at the
first dc point, also with itl1 = 5000).
