Op-amp loop phase margin

* set the supply and the bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 10u
xbias vdd vss iref ib ib_ab ib_cmp ib_sense ib_dac bias

* feed env through 50 ohm
venv env_src 0 1.5
renv env_src env 50

* hold tracking mode
vcal cal 0 0
vcalb calb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}

* select the bias level, the control loop sets it
vboost boost 0 0
vboostb boostb 0 {vdd}

* set the trim to code 32
vhi hi 0 {vdd}
vlo lo 0 0
xdac vdd vss ib_dac lo lo lo lo lo hi hi hi hi hi hi lo trim_p trim_n boost boostb trim_dac

* load the replica with the sense block and comparator
xsense vdd vss rep_p rep_n ib_sense vsp vsn sense
xcomparator vdd vss vsp vsn vdd ib_cmp cmp comparator

* break the loop at inn
xfb env out inp inn_fb cal calb vdd vss feedback
vprobe inn_fb inn dc 0 ac 0
iprobe 0 inn_fb dc 0 ac 0
xamp vdd vss inp inn out ib ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb opamp

* drive the power stage gates from the bench
vgp gp_src 0 {vdd}
rgp gp_src gp 10
vgn gn_src 0 0
rgn gn_src gn 10
xps vdd vss gp gn sw power_stage

* add the damper, enabled while en is low
vdamp damp_en 0 0
xdamp vdd vss damp_en vss sw out damper

* add the inductor, DC block and load
* rbypass shorts the DC block while the switcher is disabled, so the inductor joins sw to out.
lind sw lx 1u
rind lx lc 1.571
cblock lc out 1u
rbypass lc out 1e12
cout out 0 5p
rload out load_src 10
vload load_src 0 1.5

.csparam vsupply = {vdd}

.options klu

.control
set num_threads=1
let vouts = vector(3)
let vouts[0] = 1.0
let vouts[1] = 1.5
let vouts[2] = 2.0
let iouts = vector(3)
let iouts[0] = 0
let iouts[1] = 20e-3
let iouts[2] = -20e-3
let vhigh = vsupply
let rbench = 10

* run six switcher-disabled cases, then 27 switcher cases
let c = 0
while c < 33
  if c < 6
    set state = disabled
    let v = c - 3*floor(c/3)
    let i = 0
    alter vboost dc = 0
    alter vboostb dc = $&vhigh
    alter vdamp dc = 0
    alter rbypass = 1e-3
    alter vgp dc = $&vhigh
    alter vgn dc = 0
    if c < 3
      set load = unloaded
      let rbench = 1e12
    else
      set load = at_10_ohm
      let rbench = 10
    end
  else
    let s = floor((c - 6)/9)
    let v = floor((c - 6 - 9*s)/3)
    let i = c - 6 - 9*s - 3*v
    set load = at_10_ohm
    let rbench = 10
    alter vboost dc = $&vhigh
    alter vboostb dc = 0
    alter vdamp dc = $&vhigh
    alter rbypass = 1e12
    if s = 0
      set state = switches_off
      alter vgp dc = $&vhigh
      alter vgn dc = 0
    end
    if s = 1
      set state = nmos_on
      alter vgp dc = $&vhigh
      alter vgn dc = $&vhigh
    end
    if s = 2
      set state = pmos_on
      alter vgp dc = 0
      alter vgn dc = 0
    end
  end
  alter rload = $&rbench
  let venv_val = vouts[v]
  let vload_val = vouts[v] - 10*iouts[i]
  let iout_ma = 1000*iouts[i]
  alter venv dc = $&venv_val
  alter vload dc = $&vload_val

  * inject voltage, then current, at the break
  alter vprobe acmag = 1
  alter iprobe acmag = 0
  ac dec 40 1e4 2e9
  let tv = -v(inn_fb)/v(inn)
  set vplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1e4 2e9
  let ix = i(vprobe)
  let ti = (1 - ix)/ix
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)

  * take the smallest margin over every unity-gain crossing
  * A dip of the loop gain near the 1 uF and 1 uH resonance crosses 0 dB with the phase near 0, so each
  * crossing is judged by its angular distance from -180 deg, and a falling one also by its unwrapped phase.
  let pm = 999
  let fc = 0
  let n = length(tdb)
  let k = 1
  while k < n
    let rise = (tdb[k-1] le 0) and (tdb[k] gt 0)
    let fall = (tdb[k-1] gt 0) and (tdb[k] le 0)
    if rise or fall
      let a = tdb[k-1]/(tdb[k-1] - tdb[k])
      let ph = tph[k-1] + a*(tph[k] - tph[k-1])
      let wrapped = ph
      while wrapped > 180
        let wrapped = wrapped - 360
      end
      while wrapped <= -180
        let wrapped = wrapped + 360
      end
      let m = 180 - abs(wrapped)
      if fall and (180 + ph lt m)
        let m = 180 + ph
      end
      if m < pm
        let pm = m
        let fc = real(frequency[k-1]) + a*real(frequency[k] - frequency[k-1])
      end
    end
    let k = k + 1
  end
  let fc_mhz = fc/1e6
  if c < 6
    echo "case $state $load vout $&venv_val V crossover $&fc_mhz MHz"
  else
    echo "case $state vout $&venv_val V op-amp current $&iout_ma mA crossover $&fc_mhz MHz"
  end
  echo "phase_margin_deg = $&pm"
  destroy $vplot
  destroy $curplot
  let c = c + 1
end
.endc
.end
