Idle damper resistance and leakage
vdd vdd 0 {vdd}
ven en 0 0
vout out 0 1.5
vsw sw 0 dc 1.51 ac 1
xdamp vdd 0 en 0 sw out damper

.csparam vdd_v={vdd}
.control
set num_threads=1

* on resistance with 10 mV across, vdd 3.0 and 3.6 V
setplot const
let r_on_max = 0
let r_on_min = 1e9
foreach supply 30 36
  alter vdd dc=$supply/10
  foreach level 07 15 22
    let vo = $level/10
    let vs = vo + 0.01
    alter vout dc=$&vo
    alter vsw dc=$&vs
    op
    let r_on = 0.01/abs(i(vsw))
    echo r_on_vdd{$supply}_out{$level}_ohm = $&r_on
    let const.r_on_max = max(const.r_on_max, r_on)
    let const.r_on_min = min(const.r_on_min, r_on)
  end
end
echo r_on_max_ohm = $&const.r_on_max
echo r_on_min_ohm = $&const.r_on_min

* off leakage out of vout, sw below vss, within the rails and above vdd
alter vdd dc=vdd_v
alter ven dc=vdd_v
setplot const
let leak_below = 0
let leak_within = 0
let leak_above = 0
foreach level 07 22
  let vo = $level/10
  alter vout dc=$&vo
  foreach offset -15 -4
    alter vsw dc=$offset/10
    op
    let leak = abs(i(vout))
    let const.leak_below = max(const.leak_below, leak)
  end
  foreach fraction 0 5 10
    alter vsw dc=vdd_v*$fraction/10
    op
    let leak = abs(i(vout))
    let const.leak_within = max(const.leak_within, leak)
  end
  alter vsw dc=vdd_v+0.5
  op
  let leak = abs(i(vout))
  let const.leak_above = max(const.leak_above, leak)
end
let off_leak_below_ua = const.leak_below*1e6
let off_leak_within_na = const.leak_within*1e9
let off_leak_above_ua = const.leak_above*1e6
echo off_leak_below_ua = $&off_leak_below_ua
echo off_leak_within_na = $&off_leak_within_na
echo off_leak_above_ua = $&off_leak_above_ua

* junction clamp current with sw at -1.5 V, in parallel with the power NMOS body diode
alter vout dc=1.5
alter vsw dc=-1.5
op
let off_clamp_ma = abs(i(vsw))*1e3
echo off_clamp_ma = $&off_clamp_ma

* capacitance on sw while off, at mid supply and at vss
alter vsw dc=vdd_v/2
ac lin 1 10e6 10e6
let c_sw_mid = abs(imag(i(vsw)))/(2*pi*10e6)
let c_sw_off_mid_ff = c_sw_mid*1e15
echo c_sw_off_mid_ff = $&c_sw_off_mid_ff
alter vsw dc=0
ac lin 1 10e6 10e6
let c_sw_low = abs(imag(i(vsw)))/(2*pi*10e6)
let c_sw_off_low_ff = c_sw_low*1e15
echo c_sw_off_low_ff = $&c_sw_off_low_ff
.endc
.end
