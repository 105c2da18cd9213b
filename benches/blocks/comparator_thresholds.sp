comparator thresholds and delay
.param cm=0.9 hyst=1 thhi=0.06 thlo=-0.06 low=-0.001 high=0.001 od=0.02

* supply and bias
vsup vdd 0 {vdd}
ibias ib 0 10u

* difference source, triangle or steps
.param slope=2u
vtri tri 0 pwl(0 -0.15 {slope} 0.15 {2*slope} -0.15)
vstep step 0 pwl(0 -0.15 200n -0.15 300n {thhi-od} 500n {thhi-od} 500.2n {thhi+od}
+ 700n {thhi+od} 800n 0.15 850n 0.15 950n {thlo+od} 1100n {thlo+od} 1100.2n {thlo-od} 1300n {thlo-od})
vsmall small 0 pwl(0 {low-0.05} 100n {low} 300n {low} 300.2n {high} 550n {high}
+ 550.2n {low} 800n {low})
bsel diff 0 v=v(tri)*(1-v(sel1)-v(sel2))+v(step)*v(sel1)+v(small)*v(sel2)
vsel1 sel1 0 0
vsel2 sel2 0 0

* inputs through the sense node's 2 kohm
ecmp sp 0 vol='cm+0.5*v(diff)'
ecmn sn 0 vol='cm-0.5*v(diff)'
rsp sp inp 2k
rsn sn inn 2k

* hysteresis enable through 50 ohm
vhyst hsrc 0 {hyst*vdd}
rhyst hsrc hyst_en 50

* half supply for the output crossings
.csparam vmid={vdd/2}

xcmp vdd 0 inp inn hyst_en ib out comparator

* dead-time buffer and level_down inputs
cload out 0 25f

.control
set num_threads=1

* find both thresholds on the slow triangle
tran 2n 4u
meas tran th_rise find v(diff) when v(out)=$&vmid rise=1
meas tran th_fall find v(diff) when v(out)=$&vmid fall=1
meas tran isup_low avg i(vsup) from=100n to=600n
meas tran isup_high avg i(vsup) from=2.0u to=2.5u
let threshold_high_mv = 1000*th_rise
let threshold_low_mv = 1000*th_fall
let hysteresis_mv = 1000*(th_rise-th_fall)/2
let supply_low_ua = -1e6*isup_low
let supply_high_ua = -1e6*isup_high
print threshold_high_mv threshold_low_mv hysteresis_mv supply_low_ua supply_high_ua

* step 20 mV beyond each threshold
alterparam thhi = $&th_rise
alterparam thlo = $&th_fall
reset
alter vsel1 dc=1
tran 0.01n 1300n
meas tran t_out_rise when v(out)=$&vmid rise=1 from=400n
meas tran t_out_fall when v(out)=$&vmid fall=1 from=1000n
let delay_rise_ns = 1e9*(t_out_rise-500.1e-9)
let delay_fall_ns = 1e9*(t_out_fall-1100.1e-9)
print delay_rise_ns delay_fall_ns

* thresholds without hysteresis
alterparam hyst = 0
reset
alter vsel1 dc=0
tran 2n 4u
meas tran th0_rise find v(diff) when v(out)=$&vmid rise=1
meas tran th0_fall find v(diff) when v(out)=$&vmid fall=1
let threshold_high_nohyst_mv = 1000*th0_rise
let threshold_low_nohyst_mv = 1000*th0_fall
print threshold_high_nohyst_mv threshold_low_nohyst_mv

* take the trip point as the mean of the two ramp crossings, which cancels the ramp lag
let trip = 0.5*(th0_rise+th0_fall)
let trip_nohyst_mv = 1000*trip
print trip_nohyst_mv

* resolve 1 mV beyond each threshold
let low_v = th0_fall - 0.001
let high_v = th0_rise + 0.001
alterparam low = $&low_v
alterparam high = $&high_v
reset
alter vsel2 dc=1
tran 0.05n 800n
meas tran t_small_rise when v(out)=$&vmid rise=1 from=300n
meas tran t_small_fall when v(out)=$&vmid fall=1 from=550n
let delay_nohyst_1mv_rise_ns = 1e9*(t_small_rise-300.1e-9)
let delay_nohyst_1mv_fall_ns = 1e9*(t_small_fall-550.1e-9)
print delay_nohyst_1mv_rise_ns delay_nohyst_1mv_fall_ns
.endc
.end
