loss figures on known signals

.csparam load_ohm=20

* Supplies: 113.4005 mA into vdd, 10 uA of reference, 1 mA from vdig, 0.375 mA from the envelope
vbat bat 0 3.3
vtie bat vdd 0
ipin vdd 0 113.4005m
iref bat iref 10u
rref iref 0 100k
vdigs digs 0 1.2
rdig digs 0 1.2k
venv envs 0 1.5
renv envs env 50
rin env 0 3950

* Output held at 1.5 V
vout vout 0 1.5

* Inductor current from 60 to 100 mA over the window, through 1.5 ohm to the output
ifeed 0 sw pwl(0 60m 0.2u 60m 1u 100m)
lbuck sw lx 1u
rbuck lx vout 1.5

* Output stage: sourcing for 40.1 ns, sinking for 30.1 ns, both at 3 mA between
vpa pa 0 pulse(0 1 10n 0.1n 0.1n 40n 100n)
vpb pb 0 pulse(0 1 60n 0.1n 0.1n 30n 100n)

* Gates at the rails, PMOS on for 40 ns and NMOS on for 40 ns of every 100 ns
xdut vdd dut
.subckt dut supply
xcore supply core
.ends
.subckt core supply
vgp gp 0 pulse(3.3 0 5n 1n 1n 39n 100n)
vgn gn 0 pulse(0 3.3 55n 1n 1n 39n 100n)
cport supply 0 1f
.ends

.tran 0.1n 1u 0 0.1n

.control
run
set loss_inputs_given
let win_start = 0.2u
let win_stop = 1u
let sw_p_ids = 0.1 + 0 * time
let sw_p_vds = 0.2 + 0 * time
let sw_p_ijd = -1m + 0 * time
let sw_p_ijs = 0 * time
let sw_n_ids = 50m + 0 * time
let sw_n_vds = 0.1 + 0 * time
let sw_n_ijd = 0 * time
let sw_n_ijs = -2m + 0 * time
let drive_p_ids = 2m + 0 * time
let drive_n_ids = 1m + 0 * time
let bias_ref_ids = 10u + 0 * time
let bias_out_ids = 50u + 0 * time
let amp_out_p_ids = 3m + 2m * v(pa) - 1.5m * v(pb)
let amp_out_n_ids = 3m - 1.5m * v(pa) + 3m * v(pb)
let amp_supply_ids = 4m + 0 * time
source $ROOT/benches/measure/losses.ctl
.endc
.end
