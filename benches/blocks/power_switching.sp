Power stage switching at 40 MHz
* supply with decoupling
* The 200 pF ideal capacitor stands in for the core's on-chip MIM decoupling.
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
cdec vdd 0 200p

* comparator stand-in, hv inverter on its own supply
vdrv vdrv 0 {vdd}
vpulse src 0 pulse({vdd} 0 2n 1n 1n 10.25n 25n)
rsrc src drv 1k
xdrvp in drv vdrv vdrv sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xdrvn in drv 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* enable through its level shifter
vdig vdig 0 {vdig}
ven ensrc 0 pulse(0 {vdig} 20n 1n 1n 1u 2u)
ren ensrc enin 1k
xlev vdd vdig 0 enin en enb level_up

* device under test, power switch currents through their own ammeters
xdt vdd 0 in en sw gp gn vo active snub deadtime
vps vdd vdd_ps 0
vns vss_ps 0 0
xps vdd_ps vss_ps gp gn sw power_stage

* idle damper, off while en is high
xdamp vdd 0 active snub sw vo damper

* inductor into the output stand-in
vil sw lx 0
l1 lx lr 1u
rl lr vo 1.571
vout vo 0 1.5
cout vo 0 5p

.csparam vdd_v={vdd}
.tran 10p 500n 0 20p
.control
set num_threads=1
save v(vsrc) v(vdd) v(in) v(en) v(gp) v(gn) v(sw) i(vsup) i(vil) i(vps) i(vns)
run

* energy over four cycles in steady state
let psup = -v(vsrc)*i(vsup)
let pind = v(sw)*i(vil)
meas tran e_sup integ psup from=400n to=500n
meas tran e_ind integ pind from=400n to=500n
meas tran il_avg avg i(vil) from=400n to=500n
let loss_pj = (e_sup - e_ind)/4*1e12
let il_avg_ma = il_avg*1e3
echo loss_pj = $&loss_pj
echo il_avg_ma = $&il_avg_ma

* conduction share, while one gate is within 10 percent of its on rail
let p_on = v(gp) lt 0.1*vdd_v
let n_on = v(gn) gt 0.9*vdd_v
let pcond = (v(vdd) - v(sw))*i(vil)*p_on - v(sw)*i(vil)*n_on
meas tran e_cond integ pcond from=400n to=500n
let cond_pj = e_cond/4*1e12
let switching_pj = loss_pj - cond_pj
echo cond_pj = $&cond_pj
echo switching_pj = $&switching_pj

* body diode time per edge, sw below -0.4 V
* The NMOS channel never drops 0.4 V at 150 mA, so only the body diode takes sw below this level.
let mid = vdd_v/2
let in_low = v(in) lt mid
let below = v(sw) lt -0.4
let diode_fall = below*in_low
let diode_rise = below*(1 - in_low)
meas tran t_diode_fall integ diode_fall from=400n to=500n
meas tran t_diode_rise integ diode_rise from=400n to=500n
let diode_ns = t_diode_fall/4*1e9
let diode_rise_ns = t_diode_rise/4*1e9
echo diode_ns = $&diode_ns
echo diode_rise_ns = $&diode_rise_ns

* shoot-through, current that both switches carry at once while both gates are driven
* Each switch carries under 0.1 mA with 0.4 V of gate drive at every corner, so the gate condition
* keeps the drain capacitance currents of each edge out of the figure without hiding a channel current.
let both_on = (v(gn) gt 0.4)*((v(vdd) - v(gp)) gt 0.4)
let i_min = (i(vps) + i(vns) - abs(i(vps) - i(vns)))/2
let i_both = both_on*(i_min + abs(i_min))/2
let p_both = v(vdd)*i_both
meas tran e_both integ p_both from=400n to=500n
meas tran i_both_peak max i_both from=400n to=500n
let shoot_through_pj = e_both/4*1e12
let shoot_through_peak_ma = i_both_peak*1e3
echo shoot_through_pj = $&shoot_through_pj
echo shoot_through_peak_ma = $&shoot_through_peak_ma

* input edges of one cycle in steady state
meas tran t_in_rise when v(in)=mid rise=1 td=400n
meas tran t_in_fall when v(in)=mid fall=1 td=t_in_rise

* dead times between 0.5 V from the rails
* Each search starts at its input edge, so the Miller kicks that sw gives the idle gate are skipped.
let lo = 0.5
let hi = vdd_v - 0.5
meas tran t_gn_off when v(gn)=lo fall=1 td=t_in_rise
meas tran t_gp_on when v(gp)=hi fall=1 td=t_in_rise
meas tran t_gp_off when v(gp)=hi rise=1 td=t_in_fall
meas tran t_gn_on when v(gn)=lo rise=1 td=t_in_fall
let dead_time_rise_ns = (t_gp_on - t_gn_off)*1e9
let dead_time_fall_ns = (t_gn_on - t_gp_off)*1e9
echo dead_time_rise_ns = $&dead_time_rise_ns
echo dead_time_fall_ns = $&dead_time_fall_ns

* gate edges, 10 to 90 percent of the supply
let v10 = 0.1*vdd_v
let v90 = 0.9*vdd_v
meas tran t_gp_f90 when v(gp)=v90 fall=1 td=t_in_rise
meas tran t_gp_f10 when v(gp)=v10 fall=1 td=t_in_rise
meas tran t_gp_r10 when v(gp)=v10 rise=1 td=t_in_fall
meas tran t_gp_r90 when v(gp)=v90 rise=1 td=t_in_fall
meas tran t_gn_f90 when v(gn)=v90 fall=1 td=t_in_rise
meas tran t_gn_f10 when v(gn)=v10 fall=1 td=t_in_rise
meas tran t_gn_r10 when v(gn)=v10 rise=1 td=t_in_fall
meas tran t_gn_r90 when v(gn)=v90 rise=1 td=t_in_fall
let gp_fall_ns = (t_gp_f10 - t_gp_f90)*1e9
let gp_rise_ns = (t_gp_r90 - t_gp_r10)*1e9
let gn_fall_ns = (t_gn_f10 - t_gn_f90)*1e9
let gn_rise_ns = (t_gn_r90 - t_gn_r10)*1e9
let gate_edge_gp_ns = max(gp_fall_ns, gp_rise_ns)
let gate_edge_gn_ns = max(gn_fall_ns, gn_rise_ns)
echo gp_fall_ns = $&gp_fall_ns
echo gp_rise_ns = $&gp_rise_ns
echo gn_fall_ns = $&gn_fall_ns
echo gn_rise_ns = $&gn_rise_ns
echo gate_edge_gp_ns = $&gate_edge_gp_ns
echo gate_edge_gn_ns = $&gate_edge_gn_ns

* delays from in to the break and make edges at half supply
meas tran t_gn_half_f when v(gn)=mid fall=1 td=t_in_rise
meas tran t_gp_half_f when v(gp)=mid fall=1 td=t_in_rise
meas tran t_gp_half_r when v(gp)=mid rise=1 td=t_in_fall
meas tran t_gn_half_r when v(gn)=mid rise=1 td=t_in_fall
let delay_ns = max(t_gn_half_f - t_in_rise, t_gp_half_r - t_in_fall)*1e9
let delay_make_ns = max(t_gp_half_f - t_in_rise, t_gn_half_r - t_in_fall)*1e9
echo delay_ns = $&delay_ns
echo delay_make_ns = $&delay_make_ns

* peak gate stress after enable
let vgsp = abs(v(vdd) - v(gp))
let vgdp = abs(v(gp) - v(sw))
let vgsn = abs(v(gn))
let vgdn = abs(v(gn) - v(sw))
meas tran vgs_p_peak_v max vgsp from=50n to=500n
meas tran vgd_p_peak_v max vgdp from=50n to=500n
meas tran vgs_n_peak_v max vgsn from=50n to=500n
meas tran vgd_n_peak_v max vgdn from=50n to=500n
meas tran sw_min_v min v(sw) from=50n to=500n
.endc
.end
