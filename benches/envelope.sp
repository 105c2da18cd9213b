envelope tracking bench

.param rload=20 fenv=1e6
.param sine_start=15.1u
.param sine_stop={sine_start + 0.25u + 1/fenv}
.csparam load_ohm={rload}
.csparam vdd_corner={vdd}
.csparam sine_start={sine_start}
.csparam window_start={sine_stop - 1/fenv}
.csparam window_stop={sine_stop}
.model cal_sar_cosim d_cosim simulation="ivlng" delay=0.5n sim_args=["$ROOT/build/cal_sar.vvp"]

* Supplies, 1 us ramp, 0.1 ohm source resistance
vbat bat 0 pwl(0 0 1u {vdd})
rbat bat vdd 0.1
vdigs digs 0 pwl(0 0 1u {vdig})
rdig digs vdig 0.1
iref bat iref 10u

* Clock, reset and enable through 50 ohm with 1 ns edges
* en_sw falls one envelope period after the window starts, at the second peak of the 1 MHz envelope,
* so that run ends with a stop at 2 V, and the 2 MHz run with one at 1.5 V on a falling slope.
vclk clks 0 pulse(0 {vdig} 0 1n 1n 124n 250n)
rclk clks clk 50
vrst rsts 0 pwl(0 0 1.5u 0 1.501u {vdig})
rrst rsts rst_n 50
ven ens 0 pwl(0 0 1u {vdig} {sine_stop} {vdig} {sine_stop + 1n} 0)
ren ens en_sw 50

* Envelope, sine from 15.1 us, measured over one period from 15.35 us
* The mean is written as a number, because a .param mean stopped the slow 10 ohm run.
venv envs 0 sin(1.5 0.5 {fenv} {sine_start})
renv envs env 50

xdut vdd 0 vdig iref clk rst_n en_sw env vout sw done cavity_tracker

* Inductor with Q of 40 at 10 MHz, and the PA load
lbuck sw lx 1u
rbuck lx vout 1.571
rload vout 0 {rload}

.include $ROOT/spice/cavity_tracker_core.spice
.include $ROOT/spice/cavity_tracker_switcher.spice
.include $ROOT/spice/cavity_tracker.spice

.options klu
.tran 0.2n {sine_stop + 0.3u} 0 10n
.save v(vdd) v(bat) i(vbat) v(digs) i(vdigs) v(vout) v(env) v(envs) i(venv) i(lbuck) v(sw) v(lx) v(done)
+ v(rst_n) v(xdut.xcore.gp) v(xdut.xcore.gn) v(xdut.code0) v(xdut.code1) v(xdut.code2)
+ v(xdut.code3) v(xdut.code4) v(xdut.code5) v(xdut.xcore.inp) v(xdut.xcore.inn) v(xdut.xcore.cmp)
+ @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ids] @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[vds]
+ @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ijd] @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ijs]
+ @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[ids] @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[vds]
+ @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[ijd] @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[ijs]
+ @n.xdut.xcore.xswitcher.xdeadtime.xmpp3.nsg13_hv_pmos[ids] @n.xdut.xcore.xswitcher.xdeadtime.xmpn3.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xbias.xm1.nsg13_hv_nmos[ids] @n.xdut.xcore.xbias.xm2.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xbias.xm3.nsg13_hv_nmos[ids] @n.xdut.xcore.xbias.xm4.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xbias.xm5.nsg13_hv_nmos[ids] @n.xdut.xcore.xbias.xm6.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xopamp.xm7.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm8.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xopamp.xm2.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm32.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xopamp.xm30.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm9.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xopamp.xm12.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm35.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xopamp.xm13.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm36.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xopamp.xm18.nsg13_hv_pmos[ids]

.control
set num_threads=1

* Tighten the step control for the searches and the stop
* The comparator's slow decisions in the searches, and the zero-current comparator's crossing at 3 mV/ns
* in the stop, stopped some runs at reltol 1e-3 with "timestep too small".
* A resume after a failed run starts it again, and the co-simulated logic then hangs, so each phase
* checks that the run reached its end first.
let search_from = 1.45u
let search_to = 14.7u
let stop_from = window_stop - 10n

stop when time > $&search_from
run
let t_reached = time[length(time) - 1]
if t_reached < search_from
  echo "error: the transient stopped at $&t_reached s"
  quit 1
end
delete all
option reltol=1e-4

stop when time > $&search_to
resume
let t_reached = time[length(time) - 1]
if t_reached < search_to
  echo "error: the transient stopped at $&t_reached s"
  quit 1
end
delete all
option reltol=1e-3

stop when time > $&stop_from
resume
let t_reached = time[length(time) - 1]
if t_reached < stop_from
  echo "error: the transient stopped at $&t_reached s"
  quit 1
end
delete all
option reltol=1e-4
resume

* Read the trim code inside the window
* The fall of en_sw at the window's end loads the quiescent bias's code, so the read must come before it.
let code_at = window_start + 0.4u
source $ROOT/benches/measure/trim_code.ctl
source $ROOT/benches/measure/envelope.ctl
source $ROOT/benches/measure/losses.ctl
wrdata envelope_wave.txt v(env) v(vout)
.endc
.end
