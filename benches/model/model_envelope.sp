Averaged model on the envelope
.param rload=20 fenv=1e6 vmean=1.5 amplitude=0.5
.include model.spice

* supplies as in the transistor bench
vbat bat 0 {vdd}
rbat bat vdd 0.1
ven ens 0 {vdig}
ren ens en_sw 50

* envelope from 1 us
venv envs 0 sin({vmean} {amplitude} {fenv} 1u)
renv envs env 50

nmodel vdd 0 env en_sw vout fsw_mhz ripple_mv cavity_tracker_fitted
rload vout 0 {rload}

.csparam load_ohm={rload}
.csparam t_from={1u + 0.5/fenv}
.csparam t_to={1u + 2.5/fenv}
.tran 1n {1u + 2.5/fenv} 0 2n
.control
set num_threads=1
run

* balance the power over two envelope periods
let p_load = v(vout)*v(vout)/load_ohm
let p_supply = -v(bat)*i(vbat) - v(envs)*i(venv)
meas tran pl avg p_load from=$&t_from to=$&t_to
meas tran ps avg p_supply from=$&t_from to=$&t_to
let efficiency_pct = 100*pl/ps

* add the predicted ripple to the averaged error
let err = v(vout) - v(env)
meas tran err_rms rms err from=$&t_from to=$&t_to
meas tran ripple_rms rms v(ripple_mv) from=$&t_from to=$&t_to
meas tran fsw_mean avg v(fsw_mhz) from=$&t_from to=$&t_to
let tracking_mv = sqrt((1000*err_rms)^2 + ripple_rms^2)
let switching_mhz = fsw_mean
print efficiency_pct tracking_mv switching_mhz
.endc
.end
