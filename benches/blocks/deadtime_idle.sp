Dead-time buffer enable, input load and idle current
* supply
vdd vdd 0 {vdd}

* input through 1 kohm with 1 ns edges
vin src 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)
rin src in 1k

* enable low for the last 100 ns
ven en 0 pwl(0 {vdd} 250n {vdd} 251n 0)

* buffer with its power stage, switch node held by 20 ohm
xdt vdd 0 in en sw gp gn mid active snub deadtime
xps vdd 0 gp gn sw power_stage
vprobe sw swp 0
rsw swp mid 20
vmid mid 0 1.5

.csparam vdd_v={vdd}
.tran 20p 350n 0 200p
.control
set num_threads=1
save v(src) v(in) v(gp) v(gn) v(sw) i(vdd) i(vprobe)
run

* input capacitance from the charge through the source resistor
let iin = (v(src) - v(in))/1k
meas tran q_in integ iin from=19n to=60n
let cin_ff = q_in/vdd_v*1e15
echo cin_ff = $&cin_ff

* idle vdd current in each state, less the load current while the PMOS is on
let isup = -i(vdd)
let ibuf = -i(vdd) - i(vprobe)
meas tran i_in_high avg ibuf from=100n to=115n
meas tran i_in_low avg isup from=200n to=215n
meas tran i_disabled avg isup from=270n to=315n
let idle_in_high_ua = i_in_high*1e6
let idle_in_low_ua = i_in_low*1e6
let idle_disabled_ua = i_disabled*1e6
echo idle_in_high_ua = $&idle_in_high_ua
echo idle_in_low_ua = $&idle_in_low_ua
echo idle_disabled_ua = $&idle_disabled_ua

* both switches off with en low, in high
meas tran disabled_gp_v find v(gp) at=310n
meas tran disabled_gn_v find v(gn) at=310n
meas tran disabled_sw_v find v(sw) at=310n
.endc
.end
