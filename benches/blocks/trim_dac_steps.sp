Trim DAC steps at the op-amp input

* set the supply and the bias sinks
vsup vdd 0 {vdd}
vgnd vss 0 0
iamp ib vss 10u
* The class-AB sink is the bias cell's, 0.6 of the reference.
iab ib_ab vss 6u
idac ib_dac vss 10u

* feed env through 50 ohm for vout at 1.5 V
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

* drive the code bits and complements
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc0b c0b 0 0
vc1b c1b 0 0
vc2b c2b 0 0
vc3b c3b 0 0
vc4b c4b 0 0
vc5b c5b 0 0
xdac vdd vss ib_dac c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b trim_p trim_n boost boostb trim_dac

* hold the replica drains where the sense block holds them
vrepp rep_p_src 0 1.0
rrepp rep_p rep_p_src 10
vrepn rep_n_src 0 {vdd-1.0}
rrepn rep_n rep_n_src 10

* close the loop with a light load
xfb env out inp inn cal calb vdd vss feedback
xamp vdd vss inp inn out ib ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb opamp
cout out 0 5p
.csparam vsupply = {vdd}

.control
set num_threads=1
let vhigh = vsupply
let vouts = vector(64)

* run both bias levels, quiescent first
let b = 0
while b < 2
  let vbst = b*vhigh
  let vbstb = (1 - b)*vhigh
  alter vboost dc = $&vbst
  alter vboostb dc = $&vbstb

  * step through every code
  let code = 0
  while code < 64
    let rest = code
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vbit = level*vhigh
    let vbitb = (1 - level)*vhigh
    alter vc0 dc = $&vbit
    alter vc0b dc = $&vbitb
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vbit = level*vhigh
    let vbitb = (1 - level)*vhigh
    alter vc1 dc = $&vbit
    alter vc1b dc = $&vbitb
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vbit = level*vhigh
    let vbitb = (1 - level)*vhigh
    alter vc2 dc = $&vbit
    alter vc2b dc = $&vbitb
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vbit = level*vhigh
    let vbitb = (1 - level)*vhigh
    alter vc3 dc = $&vbit
    alter vc3b dc = $&vbitb
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vbit = level*vhigh
    let vbitb = (1 - level)*vhigh
    alter vc4 dc = $&vbit
    alter vc4b dc = $&vbitb
    let level = rest - 2*floor(rest/2)
    let rest = floor(rest/2)
    let vbit = level*vhigh
    let vbitb = (1 - level)*vhigh
    alter vc5 dc = $&vbit
    alter vc5b dc = $&vbitb
    op
    let vouts[code] = v(out)
    destroy $curplot
    let code = code + 1
  end

  * refer the output steps to the op-amp input
  let offsets = 1000*(vouts - vouts[32])/2
  let steps = offsets[1,63] - offsets[0,62]
  let trim_fs_low_mv = offsets[0]
  let trim_fs_high_mv = offsets[63]
  let trim_step_mv = (offsets[63] - offsets[0])/63
  let trim_lsb_mv = trim_step_mv/2
  let trim_step_min_mv = vecmin(steps)
  let trim_step_max_mv = vecmax(steps)
  let trim_code32_lsb = (offsets[32] - (offsets[0] + offsets[63])/2)/trim_lsb_mv
  if b = 0
    echo "case quiescent bias"
  else
    echo "case tracking bias"
  end
  print trim_fs_low_mv trim_fs_high_mv trim_step_mv trim_lsb_mv trim_step_min_mv trim_step_max_mv trim_code32_lsb
  let b = b + 1
end
.endc
.end
