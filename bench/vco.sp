* vco with bias and six loaded phase buffers
* Run from a folder that holds run.sp (corner, netlists, band, vctrl, vtail, step and stop) and a
* .spiceinit that loads the OSDI models; bench/vco.py writes both for each of its runs.
.include run.sp

.param bit0 = {floor(band / 1) - 2 * floor(band / 2)}
.param bit1 = {floor(band / 2) - 2 * floor(band / 4)}
.param bit2 = {floor(band / 4) - 2 * floor(band / 8)}
.param bit3 = {floor(band / 8) - 2 * floor(band / 16)}

* supplies and codes
* The bias cell has its own enable, so the oscillator's en can fall for a standby while the bias stays up.
vsupply vdd 0 {vdd}
vbias bias_en 0 {vdd}
venable en 0 {vdd}
varm arm 0 {vdd}
vband0 b0 0 {vdd * bit0}
vband1 b1 0 {vdd * bit1}
vband2 b2 0 {vdd * bit2}
vband3 b3 0 {vdd * bit3}
vamp0 a0 0 0
vamp1 a1 0 0
vamp2 a2 0 {vdd}

* vtail is held at its preset until release, so the bias settles first
* vsleep asserts hold again for a standby, set by the control section as en is
vhold holdrelease 0 pwl(0 {vdd} {release} {vdd} {release + 20p} 0)
vsleep hold holdrelease 0

* bench current onto vtail for the correction and standby cases, set by the control section
ibench 0 vtail 0

* A short current into o0 at wake stands in for noise, because a ring that has rested at vdd on both
* sides of every stage can sit at its metastable point in a noiseless transient.
ikick 0 o0 0

Xbias bias_en vbn vbp vdd 0 bias
Xvco vctrl b0 b1 b2 b3 a0 a1 a2 en arm hold vbn vbp o0 o1 o2 o3 o4 o5 vtail vdd 0 vco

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

* run.sp starts the ring's slow nodes settled and one side off its metastable point
* The run starts from an operating point with these nodes held, because a uic start leaves the
* devices' internal nodes at 0 V and their kick disturbs the bias cell, and the comparator with it,
* for about 17 ns. The start from vtail at 0 alone starts by uic, as after power-up, with that
* disturbance inside its start time, because its operating point failed at ff.
.nodeset v(vbn)={vbn_start} v(vbp)={vbp_start}
.ic v(vtail)={vtail_start}

* run.sp holds the .tran line, with uic for a start as after power-up, and the saved vectors

* A start run pauses every settle_every and ends once the amplitude has stayed within tolerance for
* settle_span after quiet_from with vtail's drift under drift_limit and, where handover is set, the
* pump's start mode has handed over, because a start from a rail is the longest run of the bench. A
* start that also serves the chatter read runs on for hold_after once settled.
.csparam settle_every = {settle_every}
.csparam settle_span = {settle_span}
.csparam target = {target}
.csparam tolerance = {tolerance}
.csparam drift_limit = {drift_limit}
.csparam settle_limit = {settle_limit}
.csparam hold_after = {hold_after}
.csparam handover = {handover}
.csparam quiet_from = {quiet_from}
.csparam cases = {cases}
.csparam drift_fast = {drift_fast}
.csparam drift_slow = {drift_slow}
.csparam fast_span = {fast_span}
.csparam slow_span = {slow_span}
.csparam quiet_span = {quiet_span}
.csparam sleep_span = {sleep_span}
.csparam wake_span = {wake_span}
.csparam kick_current = {kick_current}
.csparam kick_span = {kick_span}
.csparam droop_current = {droop_current}
.csparam rail = {vdd}

.control
if settle_every > 0
  let check = settle_every
  let quiet = 0
  stop when time > $&check
  let reached = 0
  run
  let reached = time[length(time) - 1]
  let settled = 0
  while check < settle_limit
    * a run that stopped short of its pause is not resumed, so a failed start ends at once
    if reached < check - 1p
      break
    end
    let begin = check - 2n
    let difference = v(o0) - v(o3)
    meas tran swing pp difference from=$&begin to=$&check
    let first = check - settle_every
    let half = check - settle_every / 2
    meas tran early avg v(vtail) from=$&first to=$&half
    meas tran late avg v(vtail) from=$&half to=$&check
    if abs(swing / 2 / target - 1) <= tolerance
      if abs(late - early) <= drift_limit * settle_every / 2
        let quiet = quiet + settle_every
      else
        let quiet = 0
      end
    else
      let quiet = 0
    end
    if check <= quiet_from
      let quiet = 0
    end
    let last = length(time) - 1
    let handed = v(xvco.xpump.started)[last]
    if quiet >= settle_span
      if handed > rail / 2
        let settled = 1
        break
      end
      if handover < 1
        let settled = 1
        break
      end
    end
    let check = check + settle_every
    delete all
    stop when time > $&check
    resume
    let reached = time[length(time) - 1]
  end
  print settled
  if settled > 0
    let later = check
    if hold_after > 0
      let later = check + hold_after
      delete all
      stop when time > $&later
      resume
    end
    * The correction and standby cases follow the chatter window of a settled start. A bench current
    * drifts vtail across the band, faster than the trickle, until the pump first trickles against it or
    * fast_span has passed, and then slowly, so the corrections read in the slow part are close to
    * the pump's own. The ring then sleeps with hold asserted and a current that moves vtail by the
    * held droop.
    if cases > 0
      let cases_begin = later
      print cases_begin
      alter ibench dc = $&drift_fast
      let later = later + fast_span
      let half = rail / 2
      delete all
      stop when time > $&later
      stop when v(xvco.xpump.trickledown) > $&half
      stop when v(xvco.xpump.trickleup) > $&half
      resume
      let last = length(time) - 1
      let drift_switch = time[last]
      print drift_switch
      let later = drift_switch
      alter ibench dc = $&drift_slow
      let later = later + slow_span
      delete all
      stop when time > $&later
      resume
      alter ibench dc = 0
      let later = later + quiet_span
      delete all
      stop when time > $&later
      resume
      let sleep_begin = later
      print sleep_begin
      alter ibench dc = $&droop_current
      alter venable dc = 0
      alter vsleep dc = $&rail
      let later = later + sleep_span
      delete all
      stop when time > $&later
      resume
      let wake_begin = later
      print wake_begin
      alter ibench dc = 0
      alter venable dc = $&rail
      alter vsleep dc = 0
      alter ikick dc = $&kick_current
      let kicked = later + kick_span
      delete all
      stop when time > $&kicked
      resume
      alter ikick dc = 0
      let later = later + wake_span
      delete all
      stop when time > $&later
      resume
    end
  end
else
  run
end
wrdata $wavefile v(o0) v(o3) v(vtail) v(xvco.xpump.started)
meas tran supply avg i(vsupply)
* every node's voltage lets a later run start where this one ended
if $?state
  set filetype=binary
  write $state
end
rusage
.endc
.end
