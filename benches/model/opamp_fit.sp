Model fit, op-amp, sense path and bias at one bias level
.param boost=1 vmid_out=1.5

* supplies, one ammeter for each block
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
vamp vdd vdd_amp 0
vsense vdd vdd_sense 0
vcmp vdd vdd_cmp 0
vref vdd iref_src 0
iref iref_src iref 10u

* hold tracking mode, trim at code 32
vcal cal 0 0
vcalb calb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}
vboost boost 0 {boost*vdd}
vboostb boostb 0 {(1 - boost)*vdd}
vhi hi 0 {vdd}
vlo lo 0 0

* bias, linear path and sense path as in the core
xbias vdd 0 iref ib_amp ib_ab ib_cmp ib_sense ib_dac bias
venv env_src 0 {vmid_out}
renv env_src env 50
xfb env fbout inp inn cal calb vdd 0 feedback
vfb out fbout 0
xamp vdd_amp 0 inp inn opout ib_amp ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb opamp
xdac vdd_amp 0 ib_dac lo lo lo lo lo hi hi hi hi hi hi lo trim_p trim_n boost boostb trim_dac
xsense vdd_sense 0 rep_p rep_n ib_sense vsp vsn sense
xcmp vdd_cmp 0 vsp vsn calb ib_cmp cmp comparator
ccmp cmp 0 20f

* op-amp current through its own ammeter
vop opout out 0

* output with 5 pF, a bench load that sets the op-amp current, and a current injection
cout out 0 5p
rload out load_src 200
vload load_src 0 {vmid_out}
iinj out 0 dc 0 ac 0 pwl(0 0 1 0)

.csparam supply_v={vdd}
.csparam vout_v={vmid_out}
.csparam vboost_level={boost}
.control
set num_threads=1

* read the quiescent currents at zero op-amp current
op
let iq_ma = 1000*i(vamp)
let isense_ma = 1000*i(vsense)
let icmp_ma = 1000*i(vcmp)
let iref_ma = 1000*i(vref)
let ifb_ma = 1000*i(vfb)
let ienv_ma = 1000*(v(env_src) - v(env))/50
let r_fb_ohm = v(out)/i(vfb)
let r_env_ohm = v(env)/((v(env_src) - v(env))/50)
print iq_ma isense_ma icmp_ma iref_ma r_fb_ohm r_env_ohm

* read the supply current while sinking and sourcing 10 mA
let vload_val = vout_v + 2
alter vload dc = $&vload_val
op
set isink = "$&i(vamp)"
let vload_val = vout_v - 2
alter vload dc = $&vload_val
op
let iq_sink_ma = 1000*$isink
let iq_source_ma = 1000*i(vamp)
print iq_sink_ma iq_source_ma

* find L_eq at 25 MHz and the impedance plateau at -10, 0 and +10 mA
alter iinj acmag = 1
let vload_val = vout_v + 2
alter vload dc = $&vload_val
ac dec 20 1e6 1e9
let zmag = mag(1/(1/v(out) - 1/200))
meas ac z25_a find zmag at=25e6
meas ac zpk_a max zmag from=10e6 to=1e9
set z25_sink = "$&z25_a"
set zpk_sink = "$&zpk_a"
alter vload dc = $&vout_v
ac dec 20 1e6 1e9
let zmag = mag(1/(1/v(out) - 1/200))
meas ac z25_b find zmag at=25e6
meas ac zpk_b max zmag from=10e6 to=1e9
set z25_zero = "$&z25_b"
set zpk_zero = "$&zpk_b"
let vload_val = vout_v - 2
alter vload dc = $&vload_val
ac dec 20 1e6 1e9
let zmag = mag(1/(1/v(out) - 1/200))
meas ac z25_c find zmag at=25e6
meas ac zpk_c max zmag from=10e6 to=1e9
let leq_nh = 1e9*($z25_sink + $z25_zero + z25_c)/3/(2*pi*25e6)
let zpk = ($zpk_sink + $zpk_zero + zpk_c)/3
let fc_mhz = 1e-6*zpk/(2*pi*leq_nh*1e-9)
print leq_nh fc_mhz
alter iinj acmag = 0
alter vload dc = $&vout_v

* find the current limit, sourced and sunk, with 1 ohm to a far source
alter rload = 1
alter vload dc = 0.5
op
set ilim_src = "$&i(vop)"
alter vload dc = 2.5
op
let ilim_src_ma = 1000*$ilim_src
let ilim_snk_ma = -1000*i(vop)
print ilim_src_ma ilim_snk_ma
alter rload = 200
alter vload dc = $&vout_v

* skip the switching loop's figures at quiescent bias
if vboost_level < 0.5
  quit 0
end

* ramp the op-amp current slowly for the thresholds, then at the inductor's slopes for the delays
* The fast rise follows vout/L and the fast fall (vdd - vout)/L, as in the switching loop.
let slope_rise = vout_v/1u
let slope_fall = (supply_v - vout_v)/1u
let t_fast_rise = 24e-3/slope_rise
let t_fast_fall = 24e-3/slope_fall
let t1 = 2.4u + t_fast_rise
let t2 = 2.6u + t_fast_fall
alter @iinj[pwl] = [ 0 -12m 200n -12m 1.2u 12m 1.3u 12m 2.3u -12m 2.4u -12m $&t1 12m 2.6u 12m $&t2 -12m 2.8u -12m ]
tran 0.1n 2.8u 0 0.5n
let cmp_mid = supply_v/2
let slope_rise = vout_v/1u
let slope_fall = (supply_v - vout_v)/1u
meas tran t_hi when v(cmp)=cmp_mid rise=1 from=200n to=1.3u
meas tran t_lo when v(cmp)=cmp_mid fall=1 from=1.3u to=2.4u
meas tran i_hi find i(vop) at=t_hi
meas tran i_lo find i(vop) at=t_lo
let inj_hi = -12m + 24m*(t_hi - 200n)/1u
let inj_lo = 12m - 24m*(t_lo - 1.3u)/1u
let i_th_hi_ma = 1000*i_hi
let i_th_lo_ma = 1000*i_lo
meas tran t_fast_hi when v(cmp)=cmp_mid rise=1 from=2.4u to=2.6u
meas tran t_fast_lo when v(cmp)=cmp_mid fall=1 from=2.6u to=2.8u
let t_cross_hi = 2.4u + (inj_hi + 12m)/slope_rise
let t_cross_lo = 2.6u + (12m - inj_lo)/slope_fall
let delay_rise_ns = 1e9*(t_fast_hi - t_cross_hi)
let delay_fall_ns = 1e9*(t_fast_lo - t_cross_lo)
print i_th_hi_ma i_th_lo_ma delay_rise_ns delay_fall_ns
.endc
.end
