Ring rework study against the first landing's review (open)
===========================================================

The review of the first landing found the ring short of headroom at ss, steered by vtail through the
output common mode, crowded at the bottom of its band plan, uneven in its varactor slope and far
below its power budget. A study of the ring alone (three stages, three banks, the band driver and
the six loaded phase buffers, with vtail and vctrl from ideal sources and junction areas on every
device) tried a rework in study decks outside the project's benches. Each corner was run with a
2.5 ps largest step, and the step-halving check was not run.

The reworked stage has 480 ohm loads, a 200-fin slvt pair, an 80-fin slvt tail and pmos sources
mirrored from the tail that carry about 30% of its current past the loads. Four varactor slices a
side are coupled to the output through ideal capacitors of about five times their largest
capacitance and biased from taps of a divider inside the stage, so their capacitance follows vctrl
and not the output common mode. A fifth slice a side takes its gate bias from vtail and cancels
the ring's own speed-up with tail current near 5 GHz. The bank's unit is 109 fins at 100 nm.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - band 0 at 0.25 V, band 15 at 0.45 V (GHz)
     - 1.683, 7.414
     - 1.932, 6.464
     - 1.512, 8.726
   * - least overlap of adjacent bands (%)
     - 64.8
     - 65.0
     - 62.1
   * - worst local Kvco ratio in a band
     - 1.43
     - 1.15
     - 1.40
   * - df/dvtail over local Kvco near 5 GHz
     - 0.05
     - 0.21
     - 0.03
   * - vtail for 200 mV, margin below vdd (V)
     - 0.42, 0.28
     - 0.50, 0.17
     - 0.39, 0.34
   * - amplitude with vtail at vdd (mV)
     - 307 to 312
     - 242 to 245
     - 348 to 355
   * - ring power at 200 mV (mW)
     - 2.2
     - 2.0
     - 2.7
   * - output common mode (V)
     - 0.50
     - 0.44
     - 0.54

Three faults remain. The output common mode at ss is 0.44 V, below the 0.50 to 0.60 V that the
phase buffers and the detector were designed for. The tail compensation holds only in the bands
near 5 GHz (df/dvtail is 1.26 times the local Kvco in band 4 at tt). The coupling network puts
about 2.3 pF and six 10 kohm resistors on vtail, which the amplitude loop has not been run against.
At ss and ff the Kvco ratio was read on three vctrl points a band, and on five only in the band
nearest 5 GHz. The rework is not in the blocks until the vco bench and the whole loop have been run on it.
