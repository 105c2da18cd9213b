* stop figures

.control
* Take the cases that the deck ran
* The deck runs every case in one transient and sets levels, loads, supported, t_arms, t_ends and vhalf.
let cases = length(t_arms)
let excess = vector(cases) - 100
let releases = vector(cases)
let holds = vector(cases)
let settles = vector(cases)
let case_index = 0

while case_index lt cases
  let k = floor(case_index/2)
  let phase = case_index - 2*k
  let t_arm = t_arms[case_index]
  let t_end = t_ends[case_index]

  * Refuse a run that stopped early
  let t_last = time[length(time) - 1]
  if t_last lt t_end - 1n
    echo "error: the transient stopped at $&t_last s, before the end of case $&case_index"
    quit 1
  end

  * Find the stop, where the enable falls after the arming time
  let t_stop = -1
  meas tran t_stop when v(sw_en_h)=$&vhalf fall=1 td=$&t_arm
  if t_stop lt t_arm
    echo "error: case $&case_index has no stop after its arming time"
    quit 1
  end
  if t_stop gt t_end
    echo "error: case $&case_index has no stop before its end"
    quit 1
  end

  * Refuse a case that ends with the NMOS still on
  let gn_end = 100
  meas tran gn_end find v(gn) at=$&t_end
  if gn_end gt vhalf
    echo "error: case $&case_index ends with the NMOS still on"
    quit 1
  end

  * Find the NMOS release, the last fall of gn in the case, and the inductor current at it
  * A stop that never turns the NMOS on reads as a release at the stop.
  let t_release = t_stop
  meas tran t_release when v(gn)=$&vhalf fall=last from=$&t_stop to=$&t_end
  let i_release = 0
  meas tran i_release find i(vil) at=$&t_release
  let i_release_ma = 1000*i_release
  let hold_ns = 1e9*(t_release - t_stop)

  * Take the peak gate voltages of the power devices after the stop
  let vgs_p = v(vdd) - v(gp)
  let vgd_p = v(gp) - v(sw)
  let vgs_n = v(gn)
  let vgd_n = v(gn) - v(sw)
  let vgs_p_top = -100
  let vgs_p_bottom = 100
  let vgd_p_top = -100
  let vgd_p_bottom = 100
  let vgs_n_top = -100
  let vgs_n_bottom = 100
  let vgd_n_top = -100
  let vgd_n_bottom = 100
  meas tran vgs_p_top max vgs_p from=$&t_stop to=$&t_end
  meas tran vgs_p_bottom min vgs_p from=$&t_stop to=$&t_end
  meas tran vgd_p_top max vgd_p from=$&t_stop to=$&t_end
  meas tran vgd_p_bottom min vgd_p from=$&t_stop to=$&t_end
  meas tran vgs_n_top max vgs_n from=$&t_stop to=$&t_end
  meas tran vgs_n_bottom min vgs_n from=$&t_stop to=$&t_end
  meas tran vgd_n_top max vgd_n from=$&t_stop to=$&t_end
  meas tran vgd_n_bottom min vgd_n from=$&t_stop to=$&t_end
  let peak_p = (vgs_p_top gt -vgs_p_bottom)*vgs_p_top + (vgs_p_top le -vgs_p_bottom)*(-vgs_p_bottom)
  let peak_p = (peak_p gt vgd_p_top)*peak_p + (peak_p le vgd_p_top)*vgd_p_top
  let peak_p = (peak_p gt -vgd_p_bottom)*peak_p + (peak_p le -vgd_p_bottom)*(-vgd_p_bottom)
  let peak_n = (vgs_n_top gt -vgs_n_bottom)*vgs_n_top + (vgs_n_top le -vgs_n_bottom)*(-vgs_n_bottom)
  let peak_n = (peak_n gt vgd_n_top)*peak_n + (peak_n le vgd_n_top)*vgd_n_top
  let peak_n = (peak_n gt -vgd_n_bottom)*peak_n + (peak_n le -vgd_n_bottom)*(-vgd_n_bottom)
  let peak = (peak_p gt peak_n)*peak_p + (peak_p le peak_n)*peak_n
  let case_excess_v = peak - vdd_corner
  let excess[case_index] = case_excess_v

  * Take the switch node's range after the stop, and how near vout it ends
  let sw_min_v = 100
  let sw_max_v = -100
  meas tran sw_min_v min v(sw) from=$&t_stop to=$&t_end
  meas tran sw_max_v max v(sw) from=$&t_stop to=$&t_end
  let t_tail = t_end - 10n
  let sw_tail = 100
  let vout_tail = -100
  meas tran sw_tail avg v(sw) from=$&t_tail to=$&t_end
  meas tran vout_tail avg v(vout) from=$&t_tail to=$&t_end
  let settle_mv = 1000*abs(sw_tail - vout_tail)
  let releases[case_index] = i_release_ma
  let holds[case_index] = hold_ns
  let settles[case_index] = settle_mv

  * Report the case
  let level = levels[k]
  let load = loads[k]
  let held = supported[k]
  echo "stop $&case_index: vout $&level V into $&load ohm, held $&held, phase $&phase (0 NMOS, 1 PMOS): excess $&case_excess_v V, release $&i_release_ma mA after $&hold_ns ns, sw $&sw_min_v to $&sw_max_v V, settled to $&settle_mv mV"
  let case_index = case_index + 1
end

* Take the worst case, the first of equals
let gate_excess_v = vecmax(excess)
let worst_case = -1
let case_index = cases - 1
while case_index ge 0
  if excess[case_index] ge gate_excess_v
    let worst_case = case_index
  end
  let case_index = case_index - 1
end
let release_ma = releases[worst_case]
let hold_ns = holds[worst_case]
let settle_max_mv = vecmax(settles)
print gate_excess_v worst_case release_ma hold_ns settle_max_mv
.endc
