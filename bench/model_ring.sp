* ring with vtail held, the detector and the loaded phase buffers
* ring_run.sp is read from the folder ngspice runs in. It includes the corner header, the cell netlist
* and the kit's lane inverter, and gives the sources vctrl, vtail and b0 to b3, the initial conditions,
* the saved nodes, the measures and the transient.
.include ring_run.sp

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vbias bias_en 0 {vdd}

* ring and band capacitors, wired as in spice/vco.sp
Xbias bias_en vbn vbp vdd 0 bias
Xstage0 o0 o3 o1 o4 vctrl vtail lift en vdd 0 ring_stage
Xstage1 o1 o4 o2 o5 vctrl vtail lift en vdd 0 ring_stage
Xstage2 o2 o5 o3 o0 vctrl vtail lift en vdd 0 ring_stage
Xbands b0 b1 b2 b3 d0 d1 d2 d3 vdd 0 band_driver
Xbank0 o1 o4 d0 d1 d2 d3 vdd 0 cap_bank
Xbank1 o2 o5 d0 d1 d2 d3 vdd 0 cap_bank
Xbank2 o3 o0 d0 d1 d2 d3 vdd 0 cap_bank
Xcommon cm lift en vbn vdd 0 cm_feedback

* The detector stays on the ring as its load. With vtail held the comparator, the target pair and
* the amplitude pump are idle, so they are left out and det and rep end on the detector's own resistors.
Xdetector o0 o1 o2 o3 o4 o5 cm det rep vdd 0 norm_detector

Cw_d0 d0 0 {cwire}
Cw_d1 d1 0 {cwire}
Cw_d2 d2 0 {cwire}
Cw_d3 d3 0 {cwire}
Cw_cm cm 0 {cwire}
Cw_det det 0 {cwire}
Cw_rep rep 0 {cwire}
Cw_lift lift 0 {cwire}

* phase buffers with the lane inverter, 5 fF of wire and the divider's clock input
Xbuffer0 o0 o3 ph0 en vbn vdd 0 cml2cmos
Xbuffer1 o1 o4 ph1 en vbn vdd 0 cml2cmos
Xbuffer2 o2 o5 ph2 en vbn vdd 0 cml2cmos
Xbuffer3 o3 o0 ph3 en vbn vdd 0 cml2cmos
Xbuffer4 o4 o1 ph4 en vbn vdd 0 cml2cmos
Xbuffer5 o5 o2 ph5 en vbn vdd 0 cml2cmos
Xlane0 0 vdd ph0 lane0 INVx4_ASAP7_75t_R
Xlane1 0 vdd ph1 lane1 INVx4_ASAP7_75t_R
Xlane2 0 vdd ph2 lane2 INVx4_ASAP7_75t_R
Xlane3 0 vdd ph3 lane3 INVx4_ASAP7_75t_R
Xlane4 0 vdd ph4 lane4 INVx4_ASAP7_75t_R
Xlane5 0 vdd ph5 lane5 INVx4_ASAP7_75t_R
Cwire0 ph0 0 5f
Cwire1 ph1 0 5f
Cwire2 ph2 0 5f
Cwire3 ph3 0 5f
Cwire4 ph4 0 5f
Cwire5 ph5 0 5f
Xload0 ph0 vdd 0 phase_load
Xload1 ph1 vdd 0 phase_load
Xload2 ph2 vdd 0 phase_load
Xload3 ph3 vdd 0 phase_load
Xload4 ph4 vdd 0 phase_load
Xload5 ph5 vdd 0 phase_load

.nodeset v(vbn)={vbn_start} v(vbp)={vbp_start}

* A calibration run holds vtail at vtail_start for its first level and then moves it level by level
* by the secant through the last two amplitudes, toward the amplitude aim, at most steps times or
* until the amplitude lies within tolerance of the aim. The other runs step their sources by PWL.
.csparam calibrate = {calibrate}
.csparam first = {first}
.csparam level = {level}
.csparam window = {window}
.csparam aim = {aim}
.csparam tolerance = {tolerance}
.csparam steps = {steps}
.csparam slope_guess = {slope_guess}
.csparam largest_move = {largest_move}
.csparam tail_low = {tail_low}
.csparam tail_high = {tail_high}
.csparam vtail_first = {vtail_start}

.control
if calibrate > 0
  let check = first
  let tail = vtail_first
  let count = 0
  let moved = 0
  stop when time > $&check
  run
  while count <= steps
    let begin = check - window
    let difference = v(o0) - v(o3)
    meas tran swing pp difference from=$&begin to=$&check
    let amplitude = swing / 2
    echo "level$&count = $&check $&tail $&amplitude" >> calibration.txt
    if abs(amplitude - aim) <= tolerance
      break
    end
    let slope = slope_guess
    if moved > 0
      let slope = (amplitude - last_amplitude) / (tail - last_tail)
      if slope <= 0
        let slope = slope_guess
      end
    end
    let move = (aim - amplitude) / slope
    if move > largest_move
      let move = largest_move
    end
    if move < 0 - largest_move
      let move = 0 - largest_move
    end
    let last_tail = tail
    let last_amplitude = amplitude
    let tail = tail + move
    if tail > tail_high
      let tail = tail_high
    end
    if tail < tail_low
      let tail = tail_low
    end
    let moved = 1
    let count = count + 1
    if count > steps
      break
    end
    alter vtailsrc dc = $&tail
    let check = check + level
    delete all
    stop when time > $&check
    resume
  end
  * the slow nodes at the last level seed the later runs, and the common mode starts the loop decks
  wrdata ring.txt v(o0) v(o3) v(lift) v(xstage0.tap0) v(xstage0.gatep0) v(xstage0.gaten0) v(xstage0.tap1) v(xstage0.gatep1) v(xstage0.gaten1) v(xstage0.tap2) v(xstage0.gatep2) v(xstage0.gaten2) v(xstage0.tap3) v(xstage0.gatep3) v(xstage0.gaten3) v(xstage1.tap0) v(xstage1.gatep0) v(xstage1.gaten0) v(xstage1.tap1) v(xstage1.gatep1) v(xstage1.gaten1) v(xstage1.tap2) v(xstage1.gatep2) v(xstage1.gaten2) v(xstage1.tap3) v(xstage1.gatep3) v(xstage1.gaten3) v(xstage2.tap0) v(xstage2.gatep0) v(xstage2.gaten0) v(xstage2.tap1) v(xstage2.gatep1) v(xstage2.gaten1) v(xstage2.tap2) v(xstage2.gatep2) v(xstage2.gaten2) v(xstage2.tap3) v(xstage2.gatep3) v(xstage2.gaten3) v(cm)
else
  run
  wrdata ring.txt v(o0) v(o3)
end
.endc
.end
