Trim range at the op-amp input, op-amp and trim DAC alone

* set the supply and the bias sinks
vsup vdd 0 {vdd}
vgnd vss 0 0
iamp ib vss 10u
* The class-AB sink is the bias cell's, 0.6 of the reference.
iab ib_ab vss 6u
idac ib_dac vss 10u

* hold inp at half of a 1.5 V output
vin in_src 0 0.75
rin in_src inp 50

* close the loop at a gain of 2 with bench resistors
rtop out inn 4k
rbot inn vss 4k
cout out vss 5p

* hold tracking mode off the calibration switches
vcal cal 0 0
vcalb calb 0 {vdd}
vaz az 0 0
vazb azb 0 {vdd}
vboost boost 0 0
vboostb boostb 0 {vdd}

* drive the code bits and complements
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
vc0b c0b 0 {vdd}
vc1b c1b 0 {vdd}
vc2b c2b 0 {vdd}
vc3b c3b 0 {vdd}
vc4b c4b 0 {vdd}
vc5b c5b 0 {vdd}

* hold the replica drains where the sense block holds them
vrepp rep_p_src 0 1.0
rrepp rep_p rep_p_src 10
vrepn rep_n_src 0 {vdd-1.0}
rrepn rep_n rep_n_src 10

xdac vdd vss ib_dac c0 c1 c2 c3 c4 c5 c0b c1b c2b c3b c4b c5b trim_p trim_n boost boostb trim_dac
xamp vdd vss inp inn out ib ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb opamp
.csparam vsupply = {vdd}

.control
set num_threads=1
let vhigh = vsupply
let codes = vector(4)
let codes[1] = 31
let codes[2] = 32
let codes[3] = 63
let offsets = vector(8)

* read the offset at codes 0, 31, 32 and 63, at quiescent then tracking bias
let level = 0
while level < 2
  let vboost_dc = level*vhigh
  let vboostb_dc = (1 - level)*vhigh
  alter vboost dc = $&vboost_dc
  alter vboostb dc = $&vboostb_dc
  let index = 0
  while index < 4
    let rest = codes[index]
    let vbit = (rest - 2*floor(rest/2))*vhigh
    let vbitb = vhigh - vbit
    alter vc0 dc = $&vbit
    alter vc0b dc = $&vbitb
    let rest = floor(rest/2)
    let vbit = (rest - 2*floor(rest/2))*vhigh
    let vbitb = vhigh - vbit
    alter vc1 dc = $&vbit
    alter vc1b dc = $&vbitb
    let rest = floor(rest/2)
    let vbit = (rest - 2*floor(rest/2))*vhigh
    let vbitb = vhigh - vbit
    alter vc2 dc = $&vbit
    alter vc2b dc = $&vbitb
    let rest = floor(rest/2)
    let vbit = (rest - 2*floor(rest/2))*vhigh
    let vbitb = vhigh - vbit
    alter vc3 dc = $&vbit
    alter vc3b dc = $&vbitb
    let rest = floor(rest/2)
    let vbit = (rest - 2*floor(rest/2))*vhigh
    let vbitb = vhigh - vbit
    alter vc4 dc = $&vbit
    alter vc4b dc = $&vbitb
    let rest = floor(rest/2)
    let vbit = (rest - 2*floor(rest/2))*vhigh
    let vbitb = vhigh - vbit
    alter vc5 dc = $&vbit
    alter vc5b dc = $&vbitb
    let rest = floor(rest/2)
    op
    let offsets[4*level + index] = 1000*(v(inn) - v(inp))
    destroy $curplot
    let index = index + 1
  end
  let level = level + 1
end

* trim each way from the DAC's zero, the smaller of the two bias levels
let zero_quiet = (offsets[1] + offsets[2])/2
let zero_track = (offsets[5] + offsets[6])/2
let low_quiet = zero_quiet - offsets[0]
let low_track = zero_track - offsets[4]
let high_quiet = offsets[3] - zero_quiet
let high_track = offsets[7] - zero_track
let trim_low_mv = low_quiet
if low_track < low_quiet
  let trim_low_mv = low_track
end
let trim_high_mv = high_quiet
if high_track < high_quiet
  let trim_high_mv = high_track
end
print low_quiet low_track high_quiet high_track
print trim_low_mv trim_high_mv
.endc
.end
