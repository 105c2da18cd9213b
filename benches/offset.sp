offset calibration bench

.model cal_sar_cosim d_cosim simulation="ivlng" delay=0.5n sim_args=["$ROOT/build/cal_sar.vvp"]

* Supplies, 1 us ramp, 0.1 ohm source resistance
vbat bat 0 pwl(0 0 1u {vdd})
rbat bat vdd 0.1
vdigs digs 0 pwl(0 0 1u {vdig})
rdig digs vdig 0.1
iref bat iref 10u

* Clock and reset through 50 ohm, switcher held off
vclk clks 0 pulse(0 {vdig} 0 1n 1n 124n 250n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.5u 0 1.501u {vdig})
rrst rsts rst_n 50
ven ens 0 0
ren ens en_sw 50

* Envelope held at 1.5 V
venv envs 0 1.5
renv envs env 50

xdut vdd 0 vdig iref clk rst_n en_sw env vout sw done cavity_tracker

* Whole circuit less the disabled switcher, with no inductor
* The output is unloaded, and leaving the switcher out moves the offset by less than 0.2 uV at typ.
.include $ROOT/spice/cavity_tracker_core.spice
.include $ROOT/benches/offset_switcher.spice
.include $ROOT/spice/cavity_tracker.spice

.tran 1n 9u 0 10n
.save v(xdut.xcore.inp) v(xdut.xcore.inn) v(done) v(rst_n) v(digs) v(xdut.code0) v(xdut.code1)
+ v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5)

.control
set num_threads=1

* Tighten the step control from the search on
* The comparator's slow crossings of its trip point stopped some samples at reltol 1e-3.
stop when time > 1.45u
run

* Refuse to resume a run that stopped early
* A resume after a failed run starts it again, and the co-simulated logic then hangs.
let t_reached = time[length(time) - 1]
if t_reached < 1.45u
  echo "error: the transient stopped at $&t_reached s"
  quit 1
end
delete all
option reltol=1e-4
resume

source $ROOT/benches/measure/trim_code.ctl
source $ROOT/benches/measure/offset.ctl
.endc
.end
