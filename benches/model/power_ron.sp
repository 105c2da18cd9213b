Model fit, on resistance of the power stage
.param iload=100m

* gates held by the bench, sw loaded by a current
vsup vdd 0 {vdd}
vgp gp 0 0
vgn gn 0 0
isw sw 0 {iload}
xps vdd 0 gp gn sw power_stage

.csparam vdd_v={vdd}
.csparam iload_a={iload}
.control
set num_threads=1

* PMOS on, the current sunk from sw
op
set vsw_p = "$&v(sw)"

* NMOS on, the current driven into sw
alter vgp dc = $&vdd_v
alter vgn dc = $&vdd_v
let ineg = -iload_a
alter isw dc = $&ineg
op
let r_p_ohm = (vdd_v - $vsw_p)/iload_a
let r_n_ohm = v(sw)/iload_a
print r_p_ohm r_n_ohm
.endc
.end
