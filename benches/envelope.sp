envelope tracking bench

.param rload=20 fenv=1e6
.csparam load_ohm={rload}
.model cal_sar_cosim d_cosim simulation="ivlng" delay=0.5n sim_args=["$ROOT/build/cal_sar.vvp"]

* Supplies, 1 us ramp, 0.1 ohm source resistance
vbat bat 0 pwl(0 0 1u {vdd})
rbat bat vdd 0.1
vdigs digs 0 pwl(0 0 1u {vdig})
rdig digs vdig 0.1
iref bat iref 10u

* Clock, reset and enable through 50 ohm with 1 ns edges
vclk clks 0 pulse(0 {vdig} 0 1n 1n 124n 250n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.5u 0 1.501u {vdig})
rrst rsts rst_n 50
ven ens 0 pwl(0 0 1u {vdig})
ren ens en_sw 50

* Envelope, sine from 9 us
* The mean is written as a number, because a .param mean stopped the slow 10 ohm run.
venv envs 0 sin(1.5 0.5 {fenv} 9u)
renv envs env 50

xdut vdd 0 vdig iref clk rst_n en_sw env vout sw done cavity_tracker

* Inductor with Q of 40 at 10 MHz, and the PA load
lbuck sw lx 1u
rbuck lx vout 1.571
rload vout 0 {rload}

.include $ROOT/spice/cavity_tracker_core.spice
.include $ROOT/spice/cavity_tracker.spice

.tran 0.2n 11.5u 0 10n
.save v(vdd) v(bat) i(vbat) v(digs) i(vdigs) v(vout) v(env) v(envs) i(venv) i(lbuck) v(sw) v(done)
+ v(rst_n) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.code0) v(xdut.code1) v(xdut.code2)
+ v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.xcore.inp) v(xdut.xcore.inn) v(xdut.xcore.cmp)

.control
set num_threads=1
run
source $ROOT/benches/measure/trim_code.ctl
source $ROOT/benches/measure/envelope.ctl
wrdata envelope_wave.txt v(env) v(vout)
.endc
.end
