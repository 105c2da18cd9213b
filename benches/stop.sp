Switcher stops at every output level, from both phases
.param vset=0.8 iset=80m

* Supply, 0.1 ohm source resistance and the core's decoupling
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.1
xdecouple vdd 0 cap_cmim w=50u l=50u m=26

* Comparator stand-in, a band of 26 mA about the load current, through an hv inverter
* The band stands in for the sense path and comparator. It holds the PMOS off until 20 ns, because the
* operating point with the PMOS commanded and the switcher disabled did not converge at every level.
hsense isense 0 vil 10
vlevel ilevel 0 {10*iset}
vkick kick 0 pwl(0 5 20n 5 21n 0)
bband bandt 0 v={vdd}*0.5*(1 + tanh((v(ilevel) - v(isense) - v(kick) + 0.13*(2*v(band)/{vdd} - 1))/0.005))
rband bandt band 1k
cband band 0 10f
bdrv drvs 0 v={vdd} - v(band)
rdrv drvs drv 1k
xcmpp cmp drv vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xcmpn cmp drv 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1
ccmp cmp 0 20f

* Enable stand-in, two hv inverters from a level that rises at 20 ns and that a switch pulls low at the stop
ven ens 0 pwl(0 0 20n 0 21n {vdd})
rens ens enx 1k
sstop enx 0 stopon 0 stopsw
.model stopsw sw vt=0.5 vh=0.1 ron=10 roff=1e9
vstop stopon 0 0
xenp1 enb enx vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1 m=1
xenn1 enb enx 0 0 sg13_hv_nmos w=1u l=0.6u ng=1 m=1
xenp2 sw_en_h enb vdd vdd sg13_hv_pmos w=4u l=0.5u ng=1 m=1
xenn2 sw_en_h enb 0 0 sg13_hv_nmos w=2u l=0.6u ng=1 m=1

* Device under test with the core's wire loads
xswitcher vdd 0 cmp sw_en_h sw vout gp gn cavity_tracker_switcher
cw_sw sw 0 0.5p
cw_gp gp 0 0.3p
cw_gn gn 0 0.3p
cw_vout vout 0 0.2p

* Inductor
vil sw lxa 0
lbuck lxa lx 1u
rbuck lx vout 1.571

* Output, the core's capacitor and the PA load
xcout vout 0 cap_cmim w=28.9u l=28.9u m=4
rload vout 0 {vset/iset}

* Op-amp stand-in, 22 nH within the 7 to 29 nH of closed-loop output inductance that opamp_zout gives at typ
* The hold switch opens at the stop in the cases with vout left to the load, as at a sleep entry.
vop opsrc 0 {vset}
lop opsrc opl 22n
rop opl oph 0.5
shold oph vout holdon 0 holdsw
.model holdsw sw vt=0.5 vh=0.1 ron=0.01 roff=1e9
vhold holdon 0 1

.include $ROOT/spice/cavity_tracker_switcher.spice

.csparam vdd_corner={vdd}
.save v(sw_en_h) v(gp) v(gn) v(sw) v(vout) v(vdd) i(vil)
.options klu
.control
set num_threads=1
let vhalf = vdd_corner/2

* Cases, the last two with vout left to the load
compose levels values 0.8 1.2 1.6 2.1 0.8 1.2 1.6 2.1 2.2 1.5
compose loads values 10 10 10 10 30 30 30 30 10 20
compose supported values 1 1 1 1 1 1 1 1 0 0
let cases = 2*length(levels)
let t_arms = vector(cases)
let t_ends = vector(cases)

* Run every case in one transient, from both phases
* Each case starts with the switcher disabled, sets its level and load, and enables the switcher 30 ns later.
let index = 0
let t_start = 0
while index lt cases
  let k = floor(index/2)
  let phase = index - 2*k
  let level = levels[k]
  let load = loads[k]
  let held = supported[k]

  * Center the band on the load current, or lower where the PMOS could not reach its top
  * At slow_hot, 2.1 V into 10 ohm, the inductor current tops out near 200 mA with the PMOS held on.
  let i_load = level/load
  let i_reach = (vdd_corner - level)/6
  let i_band = (i_load lt i_reach)*i_load + (i_load ge i_reach)*i_reach
  let band_level = 10*i_band
  let t_ramp = 1u*(i_band + 13m)/(vdd_corner - level - 2.6*i_band)

  * Set the case and enable the switcher 30 ns later
  let t_enable = t_start + 30n
  let t_arm = t_enable + t_ramp + 80n
  let const.t_arms[index] = t_arm
  alter @vop[dc] = $&level
  alter @vlevel[dc] = $&band_level
  alter rload = $&load
  alter @vhold[dc] = 1
  delete all
  if index eq 0
    alter @vstop[dc] = 0
    stop when time gt $&t_enable
    tran 0.1n 40u 0 0.2n
  else
    stop when time gt $&t_enable
    resume
  end
  let t_reached = 0
  let t_reached = time[length(time) - 1]
  if t_reached lt t_enable - 0.2n
    echo "error: case $&index stopped at $&t_reached s before its enable"
    quit 1
  end
  alter @vstop[dc] = 0

  * Run to the start of the first phase after the arming time
  delete all
  if phase eq 0
    stop when time gt $&t_arm when v(gn) lt $&vhalf
  else
    stop when time gt $&t_arm when v(gp) gt $&vhalf
  end
  resume
  let t_phase = 0
  let t_phase = time[length(time) - 1]
  if t_phase lt t_arm - 0.2n
    echo "error: case $&index stopped at $&t_phase s before its phase"
    quit 1
  end
  delete all
  if phase eq 0
    stop when v(gn) gt $&vhalf
  else
    stop when v(gp) lt $&vhalf
  end
  resume
  let t_phase = 0
  let t_phase = time[length(time) - 1]
  if t_phase lt t_arm - 0.2n
    echo "error: case $&index stopped at $&t_phase s before its phase"
    quit 1
  end
  if t_phase gt t_arm + 500n
    echo "error: case $&index has no phase within 500 ns of its arming time"
    quit 1
  end

  * Lower the enable 3 ns into an NMOS phase or 0.5 ns into a PMOS phase
  let t_drop = t_phase + 3n - 2.5n*phase
  delete all
  stop when time gt $&t_drop
  resume
  let t_reached = 0
  let t_reached = time[length(time) - 1]
  if t_reached lt t_drop - 0.2n
    echo "error: case $&index stopped at $&t_reached s before the enable fell"
    quit 1
  end
  alter @vstop[dc] = 1
  if held eq 0
    alter @vhold[dc] = 0
  end

  * Run through the hold and the release
  let t_start = t_drop + 250n + (1 - held)*1.3u
  let const.t_ends[index] = t_start
  delete all
  stop when time gt $&t_start
  resume
  let t_reached = 0
  let t_reached = time[length(time) - 1]
  if t_reached lt t_start - 0.2n
    echo "error: case $&index stopped at $&t_reached s"
    quit 1
  end
  let index = index + 1
end

source $ROOT/benches/measure/stop.ctl
.endc
.end
