Model fit, dead-time buffer and power stage switching the inductor
.param period=36n duty=0.45 voffset=0.6 ramp=134n

* supply with decoupling
* The 200 pF ideal capacitor stands in for the core's on-chip MIM decoupling.
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
cdec vdd 0 200p

* comparator stand-in, hv inverter on its own supply
vdrv vdrv 0 {vdd}
vpulse src 0 pulse({vdd} 0 2n 1n 1n {duty*period - 1n} {period})
rsrc src drv 1k
xdrvp in drv vdrv vdrv sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xdrvn in drv 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* enable through its level shifter
vdig vdig 0 {vdig}
ven ensrc 0 pulse(0 {vdig} 20n 1n 1n 10u 20u)
ren ensrc enin 1k
xlev vdd vdig 0 enin en enb level_up

* device under test, the damper off
xdt vdd 0 in en sw gp gn vo active snub deadtime
xps vdd 0 gp gn sw power_stage
xdamp vdd 0 active snub sw vo damper

* inductor into the output stand-in
* The output steps down 1 V until the time ramp, which each fit point sets so that the inductor current starts
* within about 2% of its final value at every corner (60.4 ns for about 30 mA, 134 ns for about 127 mA).
vil sw lx 0
l1 lx lr 1u
rl lr vo 1.571
vout vo 0 pwl(0 {duty*vdd - voffset - 1} {ramp} {duty*vdd - voffset - 1} {ramp + 1n} {duty*vdd - voffset})
cout vo 0 5p

.csparam vdd_v={vdd}
.csparam period_s={period}
* Keep the period count even. The handover loop settles into a two-edge cycle, and the delays are read on one edge.
.tran 10p {20*period} 0 20p
.control
set num_threads=1
save v(vsrc) v(vdd) v(in) v(gp) v(gn) v(sw) i(vsup) i(vil)
run

* energy over the last four cycles
let t_end = 20*period_s
let t_start = 16*period_s
let psup = -v(vsrc)*i(vsup)
let pind = v(sw)*i(vil)
meas tran e_sup integ psup from=$&t_start to=$&t_end
meas tran e_ind integ pind from=$&t_start to=$&t_end
meas tran il_avg avg i(vil) from=$&t_start to=$&t_end
let loss_pj = 1e12*(e_sup - e_ind)/4
let il_ma = 1000*il_avg

* split off the conduction, while one gate is within 10 percent of its on rail
let p_on = v(gp) lt 0.1*vdd_v
let n_on = v(gn) gt 0.9*vdd_v
let pcond = (v(vdd) - v(sw))*i(vil)*p_on - v(sw)*i(vil)*n_on
meas tran e_cond integ pcond from=$&t_start to=$&t_end
let cond_pj = 1e12*e_cond/4

* time and energy of the body diode, sw below -0.4 V
let below = v(sw) lt -0.4
let pdiode = -v(sw)*i(vil)*below
meas tran t_below integ below from=$&t_start to=$&t_end
meas tran e_diode integ pdiode from=$&t_start to=$&t_end
let diode_ns = 1e9*t_below/4
let diode_pj = 1e12*e_diode/4

* split off the rising edge's share, while in is high
let below_rise = below*(v(in) gt vdd_v/2)
meas tran t_below_rise integ below_rise from=$&t_start to=$&t_end
let diode_rise_ns = 1e9*t_below_rise/4

* delays from in to sw at half supply, one cycle in steady state
let mid = vdd_v/2
* Each search for sw starts 1 ns before its input edge, so a switch that follows at once is still found.
meas tran t_in_rise when v(in)=mid rise=1 td=$&t_start
meas tran t_in_fall when v(in)=mid fall=1 td=t_in_rise
let t_from_rise = t_in_rise - 1n
let t_from_fall = t_in_fall - 1n
meas tran t_sw_rise when v(sw)=mid rise=1 td=t_from_rise
meas tran t_sw_fall when v(sw)=mid fall=1 td=t_from_fall
let delay_rise_ns = 1e9*(t_sw_rise - t_in_rise)
let delay_fall_ns = 1e9*(t_sw_fall - t_in_fall)
print loss_pj cond_pj diode_ns diode_rise_ns diode_pj il_ma delay_rise_ns delay_fall_ns
.endc
.end
