* ring and phase buffers at 5 GHz
* phases_run.sp is read from the folder ngspice runs in. It includes the corner header, the kit's lane
* inverter and one seed's netlist (with phases_vco, phases_bias and phases_buffer0 to phases_buffer5),
* and sets band0 to band3, vctrl, vtail, vbn, vbp, start0, start3, hold, the transient, the output
* file and, when wanted, a state file and the initial conditions read from another run's state.
.include phases_run.sp

* supplies and controls
vsupply vdd 0 {vdd}
venable en 0 {vdd}
varm arm 0 {vdd}
vhold hold 0 pwl(0 {vdd} {hold} {vdd} {hold + 20e-12} 0)
vcontrol vctrl 0 {vctrl}
vband0 b0 0 {vdd * band0}
vband1 b1 0 {vdd * band1}
vband2 b2 0 {vdd * band2}
vband3 b3 0 {vdd * band3}
vamp0 a0 0 0
vamp1 a1 0 0
vamp2 a2 0 {vdd}

* oscillator
Xbias en vbn vbp vdd 0 phases_bias
Xvco vctrl b0 b1 b2 b3 a0 a1 a2 en arm hold vbn vbp o0 o1 o2 o3 o4 o5 vtail vdd 0 phases_vco

* phase buffers with the lane inverter, 5 fF of wire and the divider's clock input
Xbuffer0 o0 o3 ph0 en vbn vdd 0 phases_buffer0
Xbuffer1 o1 o4 ph1 en vbn vdd 0 phases_buffer1
Xbuffer2 o2 o5 ph2 en vbn vdd 0 phases_buffer2
Xbuffer3 o3 o0 ph3 en vbn vdd 0 phases_buffer3
Xbuffer4 o4 o1 ph4 en vbn vdd 0 phases_buffer4
Xbuffer5 o5 o2 ph5 en vbn vdd 0 phases_buffer5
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

* one node set apart starts the ring
.ic v(o0)={start0} v(o3)={start3} v(vtail)={vtail} v(vbn)={vbn} v(vbp)={vbp}

* The operating point at ff stopped at the bias cell's enable node without a shunt. A 1 Tohm shunt
* on every node lets it converge and passes under 1 pA.
.options rshunt=1e12
.control
run
wrdata $output v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(vtail) v(xvco.dectop) v(xvco.decbottom) v(xvco.lift)
* every node's voltage lets the next run start where this one ended
if $?state
  set filetype=binary
  write $state
end
meas tran supply avg i(vsupply)
.endc
.end
