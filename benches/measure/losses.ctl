* loss figures

.control
* Take the device currents and voltages
* A deck that sets loss_inputs_given defines these vectors itself, as the tests do.
* The op-amp's devices go by their schematic names, which its merged extraction must keep.
if $?loss_inputs_given = 0
  let sw_p_ids = @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ids]
  let sw_p_vds = @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[vds]
  let sw_p_ijd = @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ijd]
  let sw_p_ijs = @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ijs]
  let sw_n_ids = @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[ids]
  let sw_n_vds = @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[vds]
  let sw_n_ijd = @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[ijd]
  let sw_n_ijs = @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[ijs]
  let drive_p_ids = @n.xdut.xcore.xswitcher.xdeadtime.xmpp3.nsg13_hv_pmos[ids]
  let drive_n_ids = @n.xdut.xcore.xswitcher.xdeadtime.xmpn3.nsg13_hv_pmos[ids]
  let bias_ref_ids = @n.xdut.xcore.xbias.xm1.nsg13_hv_nmos[ids]
  let bias_out_ids = @n.xdut.xcore.xbias.xm2.nsg13_hv_nmos[ids] + @n.xdut.xcore.xbias.xm3.nsg13_hv_nmos[ids]
  let bias_out_ids = bias_out_ids + @n.xdut.xcore.xbias.xm4.nsg13_hv_nmos[ids]
  let bias_out_ids = bias_out_ids + @n.xdut.xcore.xbias.xm5.nsg13_hv_nmos[ids]
  let bias_out_ids = bias_out_ids + @n.xdut.xcore.xbias.xm6.nsg13_hv_nmos[ids]
  let amp_out_p_ids = @n.xdut.xcore.xopamp.xm7.nsg13_hv_pmos[ids]
  let amp_out_n_ids = @n.xdut.xcore.xopamp.xm8.nsg13_hv_nmos[ids]
  let amp_supply_ids = @n.xdut.xcore.xopamp.xm2.nsg13_hv_pmos[ids] + @n.xdut.xcore.xopamp.xm32.nsg13_hv_pmos[ids]
  let amp_supply_ids = amp_supply_ids + @n.xdut.xcore.xopamp.xm30.nsg13_hv_pmos[ids]
  let amp_supply_ids = amp_supply_ids + @n.xdut.xcore.xopamp.xm9.nsg13_hv_pmos[ids]
  let amp_supply_ids = amp_supply_ids + @n.xdut.xcore.xopamp.xm12.nsg13_hv_pmos[ids]
  let amp_supply_ids = amp_supply_ids + @n.xdut.xcore.xopamp.xm35.nsg13_hv_pmos[ids]
  let amp_supply_ids = amp_supply_ids + @n.xdut.xcore.xopamp.xm13.nsg13_hv_pmos[ids]
  let amp_supply_ids = amp_supply_ids + @n.xdut.xcore.xopamp.xm36.nsg13_hv_pmos[ids]
  let amp_supply_ids = amp_supply_ids + @n.xdut.xcore.xopamp.xm18.nsg13_hv_pmos[ids]
end

* Take the bench's nodes and elements
let loss_vbat = v(bat)
let loss_ibat = i(vbat)
let loss_vdd = v(vdd)
let loss_vdig = v(digs)
let loss_idig = i(vdigs)
let loss_venv = v(envs)
let loss_ienv = i(venv)
let loss_vout = v(vout)
let loss_vsw = v(sw)
let loss_il = i(lbuck)
let loss_vlx = v(lx)
let loss_vgp = v(xdut.xcore.gp)
let loss_vgn = v(xdut.xcore.gn)
let loss_load = load_ohm

* Refuse a run without every input
let loss_missing = 0
foreach name sw_p_ids sw_p_vds sw_p_ijd sw_p_ijs sw_n_ids sw_n_vds sw_n_ijd sw_n_ijs drive_p_ids drive_n_ids bias_ref_ids bias_out_ids amp_out_p_ids amp_out_n_ids amp_supply_ids loss_vbat loss_ibat loss_vdd loss_vdig loss_idig loss_venv loss_ienv loss_vout loss_vsw loss_il loss_vlx loss_vgp loss_vgn
  let loss_found = 0
  if length($name) = length(time)
    let loss_found = 1
  end
  if loss_found = 0
    echo "error: the losses have no vector $name"
    let loss_missing = loss_missing + 1
  end
end
let loss_found = 0
if length(loss_load) = 1
  let loss_found = 1
end
if loss_found = 0
  echo "error: the losses have no value loss_load"
  let loss_missing = loss_missing + 1
end
if loss_missing > 0
  quit 1
end

* Refuse a window outside the run
let loss_window_ok = 0
if win_start ge time[0]
  if win_stop gt win_start
    if win_stop le time[length(time) - 1]
      let loss_window_ok = 1
    end
  end
end
if loss_window_ok = 0
  echo "error: no loss window inside the run"
  quit 1
end

* Balance the supplies against the load
let loss_p_supply = -loss_vbat * loss_ibat - loss_vdig * loss_idig - loss_venv * loss_ienv
let loss_p_load = loss_vout * loss_vout / loss_load
meas tran loss_supply_avg avg loss_p_supply from=$&win_start to=$&win_stop
meas tran loss_load_avg avg loss_p_load from=$&win_start to=$&win_stop

* Take the inductor's resistance and the energy it gained, from its own voltages
let loss_p_inductor = (loss_vlx - loss_vout) * loss_il
let loss_p_stored = (loss_vsw - loss_vlx) * loss_il
meas tran loss_inductor_avg avg loss_p_inductor from=$&win_start to=$&win_stop
meas tran loss_stored_avg avg loss_p_stored from=$&win_start to=$&win_stop

* Split each switch's power between conduction and diode
* A switch's power counts as diode loss while sw is more than 0.4 V beyond its rail, as in the
* bench's diode time. The device reports its current and voltage in its own conducting direction,
* so each product is its power on every edge.
let loss_p_switch_p = sw_p_ids * sw_p_vds + (sw_p_ijd + sw_p_ijs) * (loss_vsw - loss_vdd)
let loss_p_switch_n = sw_n_ids * sw_n_vds - (sw_n_ijd + sw_n_ijs) * loss_vsw
let loss_p_beyond = loss_vsw gt (loss_vdd + 0.4)
let loss_n_beyond = loss_vsw lt -0.4
let loss_p_diode = loss_p_switch_p * loss_p_beyond + loss_p_switch_n * loss_n_beyond
let loss_p_conduction = loss_p_switch_p + loss_p_switch_n - loss_p_diode
meas tran loss_conduction_avg avg loss_p_conduction from=$&win_start to=$&win_stop
meas tran loss_diode_avg avg loss_p_diode from=$&win_start to=$&win_stop

* Take the supply of the gate drivers' last stages
* A gate kicked above vdd returns its charge, so the current counts against the supply there.
let loss_drive_p = drive_p_ids * (2 * (loss_vdd ge loss_vgp) - 1)
let loss_drive_n = drive_n_ids * (2 * (loss_vdd ge loss_vgn) - 1)
let loss_p_gate = loss_vdd * (loss_drive_p + loss_drive_n)
meas tran loss_gate_avg avg loss_p_gate from=$&win_start to=$&win_stop

* Split the op-amp's power at its output stage's standing current
* The standing current is the mean current of the output PMOS where the output current crosses
* zero, interpolated between points. The largest current that both devices carry at once would
* overstate it, because each crossing comes mid-slew.
let loss_amp_supply = amp_supply_ids + amp_out_p_ids
let loss_amp_out = amp_out_p_ids - amp_out_n_ids
let loss_p_amp = loss_vdd * loss_amp_supply - loss_vout * loss_amp_out
let loss_p_stage = amp_out_p_ids * (loss_vdd - loss_vout) + amp_out_n_ids * loss_vout
let loss_points = length(time)
let loss_out0 = loss_amp_out[0,loss_points - 2]
let loss_out1 = loss_amp_out[1,loss_points - 1]
let loss_inside = (time[0,loss_points - 2] ge win_start) * (time[1,loss_points - 1] le win_stop)
let loss_cross = ((loss_out0 gt 0) ne (loss_out1 gt 0)) * loss_inside
let loss_share = loss_out0 / (loss_out0 - loss_out1 + (loss_out0 eq loss_out1))
let loss_p_at = amp_out_p_ids[0,loss_points - 2] * (1 - loss_share) + amp_out_p_ids[1,loss_points - 1] * loss_share
let loss_crossings = mean(loss_cross) * length(loss_cross)
if loss_crossings < 1
  echo "error: the op-amp's output current never crossed zero in the loss window"
  quit 1
end
let loss_standing = mean(loss_cross * loss_p_at) * length(loss_cross) / loss_crossings
meas tran loss_amp_avg avg loss_p_amp from=$&win_start to=$&win_stop
meas tran loss_stage_avg avg loss_p_stage from=$&win_start to=$&win_stop
meas tran loss_vdd_avg avg loss_vdd from=$&win_start to=$&win_stop
let loss_ripple = loss_stage_avg - loss_standing * loss_vdd_avg

* Take the bias reference and its mirror outputs
let loss_p_bias = loss_vbat * bias_ref_ids + loss_vdd * bias_out_ids
meas tran loss_bias_avg avg loss_p_bias from=$&win_start to=$&win_stop

* Take the rest from the supply currents that no named block draws
* The rest also holds what vout feeds besides the load, from the currents into that node.
let loss_switch_supply = sw_p_ids * (2 * (loss_vdd ge loss_vsw) - 1) - sw_p_ijd - sw_p_ijs
let loss_named_supply = loss_switch_supply + loss_drive_p + loss_drive_n + loss_amp_supply + bias_out_ids
let loss_p_rest = -loss_vbat * loss_ibat - loss_vbat * bias_ref_ids - loss_vdd * loss_named_supply
let loss_p_rest = loss_p_rest - loss_vdig * loss_idig - loss_venv * loss_ienv
let loss_p_rest = loss_p_rest + loss_vout * (loss_amp_out + loss_il - loss_vout / loss_load)
meas tran loss_rest_avg avg loss_p_rest from=$&win_start to=$&win_stop

* Sum the losses against the supply less the load
let loss_inductor_mw = 1000 * loss_inductor_avg
let loss_conduction_mw = 1000 * loss_conduction_avg
let loss_gate_mw = 1000 * loss_gate_avg
let loss_diode_mw = 1000 * loss_diode_avg
let loss_opamp_quiescent_mw = 1000 * (loss_amp_avg - loss_ripple)
let loss_opamp_ripple_mw = 1000 * loss_ripple
let loss_bias_mw = 1000 * loss_bias_avg
let loss_rest_mw = 1000 * loss_rest_avg
let stored_mw = 1000 * loss_stored_avg
let loss_total_mw = 1000 * (loss_supply_avg - loss_load_avg)
let loss_sum_mw = loss_inductor_mw + loss_conduction_mw + loss_gate_mw + loss_diode_mw + loss_opamp_quiescent_mw
let loss_sum_mw = loss_sum_mw + loss_opamp_ripple_mw + loss_bias_mw + loss_rest_mw + stored_mw
let loss_balance_pct = 100 * (loss_sum_mw - loss_total_mw) / loss_total_mw
print loss_inductor_mw loss_conduction_mw loss_gate_mw loss_diode_mw loss_opamp_quiescent_mw loss_opamp_ripple_mw
print loss_bias_mw loss_rest_mw stored_mw loss_total_mw loss_sum_mw loss_balance_pct
.endc
.end
