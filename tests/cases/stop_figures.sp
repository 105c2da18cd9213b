stop figures on known signals

.csparam vdd_corner=3.3

* Two stops: the enable falls at 200 ns and 700 ns, and rises again at 500 ns
vvdd vdd 0 3.3
ven sw_en_h 0 pwl(0 3.3 200n 3.3 201n 0 500n 0 501n 3.3 700n 3.3 701n 0)

* NMOS held from 150 ns and released at 300.5 ns, then held from 650 ns and released at 820.5 ns
vgn gn 0 pwl(0 0 150n 0 151n 3.3 300n 3.3 301n 0 650n 0 651n 3.3 820n 3.3 821n 0)
vgp gp 0 3.3

* Switch node falls to -0.2 V after the first release and to -0.5 V after the second
vsw sw 0 pwl(0 1 305n 1 310n -0.2 315n 1 825n 1 830n -0.5 835n 1)
vvout vout 0 0.99

* Inductor current, 4 mA at the first release and -6 mA at the second
iil 0 ila pwl(0 0 300n 4m 301n 4m 800n -6m 821n -6m)
vil ila 0 0

.control
let vhalf = 1.65
compose levels values 1.2 1.6
compose loads values 10 30
compose supported values 1 0
compose t_arms values 100n 600n
compose t_ends values 480n 980n
tran 0.1n 1u
source $ROOT/benches/measure/stop.ctl
.endc
.end
