offset calibration bench

.param t_fall=16u t_rise=18u t_stop=20u
.csparam t_fall={t_fall}
.csparam t_rise={t_rise}
.csparam t_stop={t_stop}
.model cal_sar_cosim d_cosim simulation="ivlng" delay=0.5n sim_args=["$ROOT/build/cal_sar.vvp"]

* Supplies, 1 us ramp, 0.1 ohm source resistance
vbat bat 0 pwl(0 0 1u {vdd})
rbat bat vdd 0.1
vdigs digs 0 pwl(0 0 1u {vdig})
rdig digs vdig 0.1
iref bat iref 10u

* Clock, reset and en_sw through 50 ohm
* en_sw rises before reset, falls after done and rises again, so the offset is read at each
* bias level and after each change of it.
vclk clks 0 pulse(0 {vdig} 0 1n 1n 124n 250n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.5u 0 1.501u {vdig})
rrst rsts rst_n 50
ven ens 0 pwl(0 0 0.5u 0 0.501u {vdig} {t_fall} {vdig} {t_fall + 1n} 0 {t_rise} 0 {t_rise + 1n} {vdig})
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

.tran 1n {t_stop} 0 10n
.save v(xdut.xcore.inp) v(xdut.xcore.inn) v(done) v(rst_n) v(digs) v(xdut.code0) v(xdut.code1)
+ v(xdut.code2) v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.boost)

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

let code_at = t_fall
source $ROOT/benches/measure/trim_code.ctl
source $ROOT/benches/measure/offset.ctl
.endc
.end
