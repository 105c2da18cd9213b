Op-amp driving the inductor from a square switch node

.param period=25n edge=0.5n start=20n
.param boost=1 vout=1.5
.param iload={vset/20 + vset/8k}
.param vset={vout*8k/(8k + 50)}
.param duty={(vset + iload*(1.5 + 1.571))/vdd}
.param tlow={period - edge - duty*period}

* set the supply and the bias sinks
vsup vdd 0 {vdd}
vgnd vss 0 0
iamp ib vss 10u
* The class-AB sink is the bias cell's, 0.6 of the reference.
iab ib_ab vss 6u
idac ib_dac vss 10u

* feed env through 50 ohm for the output level
venv env_src 0 {vout}
renv env_src env 50

* hold tracking mode
vcal cal 0 0
vcalb calb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}

* select the bias level, boost=1 for tracking
vboost boost 0 {boost*vdd}
vboostb boostb 0 {(1 - boost)*vdd}

* set the trim to code 32
vhi hi 0 {vdd}
vlo lo 0 0
xdac vdd vss ib_dac lo lo lo lo lo hi hi hi hi hi hi lo trim_p trim_n boost boostb trim_dac

* hold the replica drains where the sense block holds them
vrepp rep_p_src 0 1.0
rrepp rep_p rep_p_src 10
vrepn rep_n_src 0 {vdd-1.0}
rrepn rep_n rep_n_src 10

* sense the op-amp current in vamp
xfb env out inp inn cal calb vdd vss feedback
xamp vdd vss inp inn amp_out ib ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb opamp
vamp amp_out out 0

* drive the switch node at the balancing duty cycle
* The source sits at its mean in the operating point, so the inductor starts at the load current.
vsw sw_src 0 pwl(0 {duty*vdd} {start-edge} {duty*vdd} {start} 0 {start+tlow} 0 {start+tlow+edge} {vdd}
+ {start+period-edge} {vdd} {start+period} 0) r={start}
rsw sw_src sw 1.5
lind sw lx 1u
rind lx out 1.571
cout out 0 5p
rpa out 0 20

.control
set num_threads=1

* set another output level when run as ngspice -D square_vout=0.7
if $?square_vout
  alterparam vout = $square_vout
  reset
end

save v(out) i(vamp) v(trim_n) v(xamp.gate_p) v(sw) @n.xamp.xm3.nsg13_hv_pmos[ids] @n.xamp.xm4.nsg13_hv_pmos[ids]
tran 0.2n 1.5u 1u

* measure over the last 20 periods
meas tran vout_avg avg v(out) from=1u to=1.5u
meas tran vout_rms rms v(out) from=1u to=1.5u
meas tran iamp_max max i(vamp) from=1u to=1.5u
meas tran iamp_min min i(vamp) from=1u to=1.5u
meas tran iamp_avg avg i(vamp) from=1u to=1.5u
let ripple_rms_mv = 1000*sqrt(vout_rms^2 - vout_avg^2)
let opamp_ipp_ma = 1000*(iamp_max - iamp_min)
let opamp_iavg_ma = 1000*iamp_avg
let vout_mean_v = vout_avg

* check the first-stage pair for slewing
let share3 = @n.xamp.xm3.nsg13_hv_pmos[ids]/(@n.xamp.xm3.nsg13_hv_pmos[ids] + @n.xamp.xm4.nsg13_hv_pmos[ids])
meas tran share_min min share3 from=1u to=1.5u
meas tran share_max max share3 from=1u to=1.5u
let pair_share_min_pct = 100*min(share_min, 1 - share_max)
let slew_n = abs(deriv(v(trim_n)))
let slew_p = abs(deriv(v(xamp.gate_p)))
meas tran gate_n_slew max slew_n from=1u to=1.5u
meas tran gate_p_slew max slew_p from=1u to=1.5u
let gate_n_slew_v_us = gate_n_slew/1e6
let gate_p_slew_v_us = gate_p_slew/1e6
let gates_slew = pair_share_min_pct lt 5
print ripple_rms_mv opamp_ipp_ma opamp_iavg_ma vout_mean_v pair_share_min_pct gate_n_slew_v_us gate_p_slew_v_us gates_slew
.endc
.end
