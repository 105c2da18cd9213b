Op-amp input-referred noise

* set the supply and the bias
vsup vdd 0 {vdd}
vgnd vss 0 0
iref vdd iref 10u
xbias vdd vss iref ib ib_ab ib_cmp ib_sense ib_dac bias

* feed env through 50 ohm for vout at 1.5 V
venv env_src 0 dc 1.5 ac 1
renv env_src env 50

* hold tracking mode with the switcher off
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

* close the loop onto the output MIM
xfb env out inp inn cal calb vdd vss feedback
xamp vdd vss inp inn out ib ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb opamp
cout out 0 5p
.csparam vsupply = {vdd}

.control
set num_threads=1
* run the quiescent bias, then the tracking bias
let vhigh = vsupply
let b = 0
while b < 2
  let vbst = b*vhigh
  let vbstb = (1 - b)*vhigh
  alter vboost dc = $&vbst
  alter vboostb dc = $&vbstb
  noise v(out) venv lin 1 1meg 1meg
  setplot noise1
  let noise_nv = 1e9*onoise_spectrum/2
  if b = 0
    echo "case quiescent bias"
  else
    echo "case tracking bias"
  end
  print noise_nv
  destroy all
  let b = b + 1
end
.endc
.end
