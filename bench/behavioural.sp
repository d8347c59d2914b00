* behavioural stand-ins for the loop's blocks, same ports as the transistor subcircuits
* they serve the development deck and the two-run form, never the sign-off loop

.subckt oscillator_behavioural vctrl ph0 vdd vss f0=5e9 kv=5e9 v0=0.35
* phase in cycles on a 1 F integrator
Bfrequency vss phase i = f0 + kv*(v(vctrl, vss) - v0)
Cphase phase vss 1
Bout ph0 vss v = v(vdd, vss)*(0.5 + 0.5*tanh(20*sin(2*3.14159265358979*v(phase))))
.ends oscillator_behavioural

* The settling run reads the divided output from the oscillator's own phase, because a divider behind an
* adc_bridge places its edges on time points only, which moves each by up to a time step.
.subckt oscillator_divided_behavioural vctrl fb vdd vss f0=5e9 kv=5e9 v0=0.35 kq=0 ratio=16
Bfrequency vss phase i = f0 + kv*(v(vctrl, vss) - v0) + kq*(v(vctrl, vss) - v0)*(v(vctrl, vss) - v0)
Cphase phase vss 1
* about 15 ps edges, as the divider's
Bout fb vss v = v(vdd, vss)*(0.5 + 0.5*tanh(75*sin(2*3.14159265358979*v(phase)/ratio)))
.ends oscillator_divided_behavioural

.subckt divider_behavioural clk r0 r1 r2 r3 r4 en fb vdd vss ratio=16
Aclock [clk] [clkd] divider_adc
Adivide clkd fbd divider_ratio
Aout [fbd] [fb] divider_dac
.model divider_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model divider_ratio d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0 rise_delay=1p fall_delay=1p)
.model divider_dac dac_bridge(out_low=0 out_high=0.7 t_rise=15p t_fall=15p)
.ends divider_behavioural

.subckt pfd_behavioural ref fb en up dn upb dnb skew vdd vss reset_delay=90p
Ain [ref fb en] [refd fbd end] pfd_adc
Aup high refd NULL clear upd upbd pfd_flop
Adown high fbd NULL clear dnd dnbd pfd_flop
Aboth [upd dnd] both pfd_and
Aclear [both endb] clear pfd_or
Aenable end endb pfd_inverter
Ahigh high pfd_high
Aout [upd dnd upbd dnbd] [up dn upb dnb] pfd_dac
Rskew skew vss 1meg
.model pfd_adc adc_bridge(in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model pfd_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay={reset_delay} fall_delay=1p)
.model pfd_or d_or(rise_delay=1p fall_delay=1p)
.model pfd_inverter d_inverter(rise_delay=1p fall_delay=1p)
.model pfd_high d_pullup
.model pfd_dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
.ends pfd_behavioural

.subckt charge_pump_behavioural up upb dn dnb c0 c1 c2 c3 c4 en vbn vbp vcp vdd vss
Bpump vss vcp i = (4u + 2u*(v(c0)/0.7 + 2*v(c1)/0.7 + 4*v(c2)/0.7 + 8*v(c3)/0.7 + 16*v(c4)/0.7))
+ * (v(up) - v(dn))/0.7 * (v(en) > 0.35 ? 1 : 0)
.ends charge_pump_behavioural
