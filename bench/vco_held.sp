* vco with vtail held, bias and six loaded phase buffers
* Run from a folder that holds run.sp (corner, netlists, the vco parent without its comparator and
* amplitude pump, band, vctrl and vtail sources, saved nodes, step and stop) and a .spiceinit that
* loads the OSDI models; bench/vco.py writes both for each of its runs.
.include run.sp

.param bit0 = {floor(band / 1) - 2 * floor(band / 2)}
.param bit1 = {floor(band / 2) - 2 * floor(band / 4)}
.param bit2 = {floor(band / 4) - 2 * floor(band / 8)}
.param bit3 = {floor(band / 8) - 2 * floor(band / 16)}

* supplies and codes
vsupply vdd 0 {vdd}
vbias bias_en 0 {vdd}
venable en 0 {vdd}
varm arm 0 {vdd}
vhold hold 0 {vdd}
vband0 b0 0 {vdd * bit0}
vband1 b1 0 {vdd * bit1}
vband2 b2 0 {vdd * bit2}
vband3 b3 0 {vdd * bit3}
vamp0 a0 0 0
vamp1 a1 0 0
vamp2 a2 0 {vdd}

Xbias bias_en vbn vbp vdd 0 bias
Xvco vctrl b0 b1 b2 b3 a0 a1 a2 en arm hold vbn vbp o0 o1 o2 o3 o4 o5 vtail vdd 0 vco_held

* phase buffers with their lane loads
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

.nodeset v(vbn)={vbn_start} v(vbp)={vbp_start}

* A watched run steps vtail down through watch_levels levels and ends at the first level after which
* the two decisions no longer both read above the band. It prints that level's index as level, and
* above = 1 when every level read above.
.csparam watch_levels = {watch_levels}
.csparam watch_first = {watch_first}
.csparam watch_level = {watch_level}
.csparam decision = {decision}
.csparam rail = {vdd}

.control
if watch_levels > 0
  let level = 0
  let check = watch_first
  stop when time > $&check
  run
  while level < watch_levels
    let begin = check - decision
    meas tran top avg v(xvco.dectop) from=$&begin to=$&check
    meas tran bottom avg v(xvco.decbottom) from=$&begin to=$&check
    let above = 0
    if top > rail / 2
      if bottom > rail / 2
        let above = 1
      end
    end
    if above < 1
      break
    end
    let level = level + 1
    if level >= watch_levels
      break
    end
    let check = check + watch_level
    delete all
    stop when time > $&check
    resume
  end
  print level
  print above
else
  run
end
wrdata $wavefile v(o0) v(o3) v(vtail)
meas tran supply avg i(vsupply)
* every node's voltage lets a later run start where this one ended
if $?state
  set filetype=binary
  write $state
end
rusage
.endc
.end
