quiescent current bench

* Supply with 0.1 ohm, 1 us ramp
vbat bat 0 pwl(0 0 1u {vdd})
rbat bat vdd 0.1
vdigs digs 0 pwl(0 0 1u {vdig})
rdig digs vdig 0.1
iref bat iref 10u

* Reset state of the logic: code 32, cal, az, boost and sw_en low
vhigh high 0 pwl(0 0 1u {vdig})
vlow low 0 0
rc0 low code0 50
rc1 low code1 50
rc2 low code2 50
rc3 low code3 50
rc4 low code4 50
rc5 high code5 50
rcal low cal 50
raz low az 50
rboost low boost 50
rsw low sw_en 50

* Envelope held at 1.5 V
venv envs 0 1.5
renv envs env 50

xcore vdd 0 vdig iref env vout sw code0 code1 code2 code3 code4 code5 cal az boost sw_en sign
+ cavity_tracker_core

* Idle inductor to the unloaded output
lbuck sw lx 1u
rbuck lx vout 1.571

.include $ROOT/spice/cavity_tracker_core.spice
.include $ROOT/spice/cavity_tracker_switcher.spice

.tran 1n 3u 0 10n
.save v(bat) i(vbat) v(vout)

.control
set num_threads=1
run
meas tran i_mean avg i(vbat) from=2u to=3u
meas tran v_out avg v(vout) from=2u to=3u
let iq_ma = -1000 * i_mean
let vout_v = v_out
print iq_ma vout_v
.endc
.end
