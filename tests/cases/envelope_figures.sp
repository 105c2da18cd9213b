envelope figures on known signals

.csparam load_ohm=20
.csparam vdd_corner=3.0
.csparam sine_start=15.1u
.csparam window_start=15.35u
.csparam window_stop=16.35u

* Supplies: 0.2 W from the battery, nothing from vdig
vbat bat 0 3.3
vtie bat vdd 0
isupply vdd 0 {0.2/3.3}
vdigs digs 0 1.2
rdig digs 0 1meg

* Reset at 1.5 us, done at 14.75 us
vrst rst_n 0 pwl(0 0 1.5u 0 1.501u 1.2)
vdone done 0 pwl(0 0 14.75u 0 14.751u 1.2)

* Output 12 mV above the envelope before 15.1 us, then 30 mV of 3 MHz away from it
venv envs 0 sin(1.5 0.5 1meg)
renv envs env 50
venv_out vtrack 0 sin(1.5 0.5 1meg)
verr verr 0 sin(0 0.03 3meg 15.1u)
vdc vdc 0 pwl(0 12m 15.1u 12m 15.101u 0)
bout vout 0 v=v(vtrack)+v(verr)+v(vdc)
rload vout 0 20

* Inductor carrying 50 mA from sw
lbuck sw lx 1u
ifeed lx 0 50m

* Switch node at 40 MHz, 1 ns below -0.4 V after each fall down to -1.2 V, 0.56 ns before each rise
vswa swa 0 pulse(0 3.3 0 0.5n 0.5n 12n 25n)
vswb swb 0 pulse(0 -1.2 13n 0.3n 0.3n 0.6n 25n)
vswc swc 0 pulse(0 -1.0 23.6n 0.3n 0.3n 0.2n 25n)
bsw sw 0 v=v(swa)+v(swb)+v(swc)

* PMOS current, 100 mA above the inductor's for 0.6 ns on each rise
ipid 0 pid pulse(0.05 0.15 23.1n 0.1n 0.1n 0.5n 25n)
vpid pid 0 0

* Comparator command, high from just before each rise to after the fall
vcmp cmp_level 0 pulse(0 3.3 23n 0.1n 0.1n 12.8n 25n)

* Logic and gate probes
xdut gp_level gn_level cmp_level dut
vgp gp_level 0 0.2
vgn gn_level 0 2.0
.subckt dut gp_in gn_in cmp_in
vc0 code0 0 1.2
vc1 code1 0 0
vc2 code2 0 1.2
vc3 code3 0 1.2
vc4 code4 0 0
vc5 code5 0 1.2
xcore gp_in gn_in cmp_in core
.ends
.subckt core gp_in gn_in cmp_in
vcmp cmp cmp_in 0
vgp gp gp_in 0
vgn gn gn_in 0
vinn inn 0 0.75
vinp inp inn 0.8m
.ends

.tran 0.2n 16.65u 0 1n

.control
run
set edge_inputs_given
let edge_p_ids = i(vpid)
let code_at = 15.75u
source $ROOT/benches/measure/trim_code.ctl
source $ROOT/benches/measure/envelope.ctl
.endc
.end
