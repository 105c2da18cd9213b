* envelope figures

.control
* Take the sine's start and the measurement window that the deck sets
let sine_from = 0
let sine_from = sine_start
if sine_from < 1n
  echo "error: the deck sets no start of the sine"
  quit 1
end
let win_start = 0
let win_stop = 0
let win_start = window_start
let win_stop = window_stop
if win_stop < win_start + 1n
  echo "error: the deck sets no measurement window"
  quit 1
end

* Refuse a run that stopped early
let t_end = time[length(time) - 1]
if t_end < win_stop + 0.29u
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

let vhalf = v(digs)[length(v(digs)) - 1] / 2

* Check that calibration finished 0.25 us before the sine
let t_done = 1
let t_reset = 1
let done_by = sine_from - 0.25u
meas tran t_done when v(done)=$&vhalf rise=1
meas tran t_reset when v(rst_n)=$&vhalf rise=1
if t_done > done_by
  echo "error: calibration not done by $&done_by s"
  quit 1
end
let cal_cycles = (t_done - t_reset) / 250n

* Take the output error and the trimmed offset before the sine, over whole switching cycles
* A fixed window catches a part of a ripple cycle, which moved both figures by up to 1 mV with its start.
let vmid = v(bat)[length(v(bat)) - 1] / 2
let dc_from = sine_from - 0.1u
let dc_first = -1
let dc_last = -1
meas tran dc_first when v(sw)=$&vmid rise=1 from=$&dc_from to=$&sine_from
meas tran dc_last when v(sw)=$&vmid rise=last from=$&dc_from to=$&sine_from
if dc_last - dc_first < 20n
  echo "error: no whole switching cycle before the sine"
  quit 1
end
let dc_err = v(vout) - v(env)
let vin = v(xdut.xcore.inp) - v(xdut.xcore.inn)
meas tran dc_err_mean avg dc_err from=$&dc_first to=$&dc_last
meas tran vin_mean avg vin from=$&dc_first to=$&dc_last
let dc_error_mv = 1000 * dc_err_mean
let offset_tracking_mv = 1000 * abs(vin_mean)

* Balance the power over the envelope period that the deck sets
let p_load = v(vout) * v(vout) / load_ohm
let p_supply = -v(bat) * i(vbat) - v(digs) * i(vdigs) - v(envs) * i(venv)
let p_switch = v(vout) * i(lbuck)
meas tran pl avg p_load from=$&win_start to=$&win_stop
meas tran ps avg p_supply from=$&win_start to=$&win_stop
meas tran pw avg p_switch from=$&win_start to=$&win_stop

* Take out the energy that the inductor gained over the window
* One envelope period ends at another point of the switching cycle than it starts, so the inductor's
* energy differs by up to 0.5 points of efficiency between the ends, which a steady state would not see.
let p_coil = (v(sw) - v(lx)) * i(lbuck)
meas tran coil_gain avg p_coil from=$&win_start to=$&win_stop
let efficiency_pct = 100 * pl / (ps - coil_gain)
let switcher_share_pct = 100 * pw / pl

* Take the rms tracking error
let err = v(vout) - v(env)
meas tran err_rms rms err from=$&win_start to=$&win_stop
let tracking_mv = 1000 * err_rms

* Find the peak gate voltages of the power devices, from done to the end of the stop
let vgs_p = v(vdd) - v(xdut.xcore.gp)
let vgd_p = v(xdut.xcore.gp) - v(sw)
let vgs_n = v(xdut.xcore.gn)
let vgd_n = v(xdut.xcore.gn) - v(sw)
meas tran vgs_p_max max vgs_p from=$&t_done to=$&t_end
meas tran vgs_p_min min vgs_p from=$&t_done to=$&t_end
meas tran vgd_p_max max vgd_p from=$&t_done to=$&t_end
meas tran vgd_p_min min vgd_p from=$&t_done to=$&t_end
meas tran vgs_n_max max vgs_n from=$&t_done to=$&t_end
meas tran vgs_n_min min vgs_n from=$&t_done to=$&t_end
meas tran vgd_n_max max vgd_n from=$&t_done to=$&t_end
meas tran vgd_n_min min vgd_n from=$&t_done to=$&t_end
let vgs_p_peak_v = (vgs_p_max gt -vgs_p_min) * vgs_p_max + (vgs_p_max le -vgs_p_min) * (-vgs_p_min)
let vgd_p_peak_v = (vgd_p_max gt -vgd_p_min) * vgd_p_max + (vgd_p_max le -vgd_p_min) * (-vgd_p_min)
let vgs_n_peak_v = (vgs_n_max gt -vgs_n_min) * vgs_n_max + (vgs_n_max le -vgs_n_min) * (-vgs_n_min)
let vgd_n_peak_v = (vgd_n_max gt -vgd_n_min) * vgd_n_max + (vgd_n_max le -vgd_n_min) * (-vgd_n_min)

* Take the largest of the four against the corner's supply
let gate_peak_p = (vgs_p_peak_v gt vgd_p_peak_v) * vgs_p_peak_v + (vgs_p_peak_v le vgd_p_peak_v) * vgd_p_peak_v
let gate_peak_n = (vgs_n_peak_v gt vgd_n_peak_v) * vgs_n_peak_v + (vgs_n_peak_v le vgd_n_peak_v) * vgd_n_peak_v
let gate_peak = (gate_peak_p gt gate_peak_n) * gate_peak_p + (gate_peak_p le gate_peak_n) * gate_peak_n
let gate_excess_v = gate_peak - vdd_corner

print efficiency_pct tracking_mv switcher_share_pct cal_cycles trim_code dc_error_mv offset_tracking_mv
print vgs_p_peak_v vgd_p_peak_v vgs_n_peak_v vgd_n_peak_v gate_excess_v

* Count rising switch-node edges in the window
let high = v(sw) gt vmid
let window = (time ge win_start) * (time lt win_stop)
let points = length(high)
let now = high[0,points - 2]
let next = high[1,points - 1]
let inside = window[1,points - 1]
let rises = (next gt now) * inside
let switching_mhz = mean(rises) * length(rises) / (win_stop - win_start) / 1e6
print switching_mhz

* Time the body diode on each kind of edge, while sw is below -0.4 V
* The NMOS channel at the peak inductor current stays above -0.4 V, the body diode never does.
* The comparator's command tells the edges apart: low in a falling edge's dead time, high in a rising one's.
* Each step between two points counts in full below the level, or up to the crossing found by
* linear interpolation, so the time does not depend on the simulator's step.
let level = -0.4
let v0 = v(sw)[0,points - 2]
let v1 = v(sw)[1,points - 1]
let t0 = time[0,points - 2]
let t1 = time[1,points - 1]
let b0 = v0 lt level
let b1 = v1 lt level
let same = v1 eq v0
let share = (level - v0) / (v1 - v0 + same)
let step_in = (t0 ge win_start) * (t1 le win_stop)
let below_s = step_in * (t1 - t0) * (b0 * b1 + b0 * (1 - b1) * share + (1 - b0) * b1 * (1 - share))
let command = v(xdut.xcore.cmp)[0,points - 2] gt vmid
meas tran sw_min min v(sw) from=$&win_start to=$&win_stop
let falls = mean(rises) * length(rises)
if falls < 1
  echo "error: the switch node never switched"
  quit 1
end
let diode_ns = mean(below_s * (1 - command)) * length(below_s) / falls * 1e9
let diode_rise_ns = mean(below_s * command) * length(below_s) / falls * 1e9
let sw_min_v = sw_min

* Take the charge that the PMOS draws beyond the inductor current on a rising edge
* It holds the switch node's charge and any overlap with the NMOS. A deck that sets
* edge_inputs_given defines the PMOS current itself, as the tests do.
if $?edge_inputs_given = 0
  let edge_p_ids = @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ids]
end
let edge_excess = edge_p_ids - i(lbuck)
let edge_excess = (edge_excess + abs(edge_excess)) / 2
let e0 = edge_excess[0,points - 2]
let e1 = edge_excess[1,points - 1]
let edge_q = mean(step_in * (t1 - t0) * (e0 + e1) / 2) * length(step_in)
let rise_charge_nc = edge_q / falls * 1e9
print diode_ns diode_rise_ns rise_charge_nc sw_min_v
.endc
.end
