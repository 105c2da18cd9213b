Op-amp closed-loop output impedance

.param boost=1
.csparam boost_level={boost}
.csparam supply_v={vdd}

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

* select the bias level, boost=1 for tracking
vboost boost 0 {boost*vdd}
vboostb boostb 0 {(1 - boost)*vdd}

* set the trim to code 32
vhi hi 0 {vdd}
vlo lo 0 0
xdac vdd vss ib_dac lo lo lo lo lo hi hi hi hi hi hi lo trim_p trim_n boost boostb trim_dac

* hold the replica drains where the sense block holds them
vrepp rep_p_src 0 1.0
rrepp rep_p rep_p_src 10
vrepn rep_n_src 0 {vdd-1.0}
rrepn rep_n rep_n_src 10

* close the loop with a probe at inn
xfb env out inp inn_fb cal calb vdd vss feedback
vprobe inn_fb inn dc 0 ac 0
iprobe 0 inn_fb dc 0 ac 0
xamp vdd vss inp inn out ib ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb opamp

* set the op-amp current with 200 ohm to a source
cout out 0 5p
rload out load_src 200
vload load_src 0 1.5
iinj 0 out dc 0 ac 0

.control
set num_threads=1
let iouts = vector(5)
let iouts[0] = 0
let iouts[1] = 10e-3
let iouts[2] = -10e-3
let iouts[3] = 16e-3
let iouts[4] = -16e-3
let rbench = 200
let i = 0
while i < 5
  let vload_val = 1.5 - rbench*iouts[i]
  let iout_ma = 1000*iouts[i]
  alter vload dc = $&vload_val
  op
  let iop_ma = 1000*(v(out) - vload_val)/rbench
  let vout_v = v(out)
  echo "case op-amp current $&iop_ma mA at vout $&vout_v V"

  * inject a current at out and remove the bench load
  alter iinj acmag = 1
  alter vprobe acmag = 0
  alter iprobe acmag = 0
  ac dec 40 1e5 2e9
  let zload = v(out)
  let zop = 1/(1/zload - 1/rbench)
  let zmag = mag(zop)
  meas ac z25_a find zmag at=25e6
  meas ac z40_a find zmag at=40e6
  set zplot = $curplot

  * write the zero-current impedance for the plots
  if i eq 0
    if boost_level gt 0.5
      wrdata zout_boost1.txt zmag
    else
      wrdata zout_boost0.txt zmag
    end
  end

  * find the crossover by Tian's method
  alter iinj acmag = 0
  alter vprobe acmag = 1
  ac dec 40 1e5 2e9
  let tv = -v(inn_fb)/v(inn)
  set vplot = $curplot
  alter vprobe acmag = 0
  alter iprobe acmag = 1
  ac dec 40 1e5 2e9
  let ix = i(vprobe)
  let ti = (1 - ix)/ix
  let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fc_a when tdb=0 fall=last
  meas ac ph_a find tph when tdb=0 fall=last
  meas ac t40_a find tdb at=40e6
  let zout_40mhz_ohm = {$zplot}.z40_a
  let leq_25mhz_nh = 1e9*{$zplot}.z25_a/(2*pi*25e6)
  let leq_40mhz_nh = 1e9*{$zplot}.z40_a/(2*pi*40e6)
  let crossover_mhz = fc_a/1e6
  let margin_deg = 180 + ph_a
  if margin_deg > 180
    let margin_deg = margin_deg - 360
  end
  let loop_gain_40mhz_db = t40_a
  print leq_25mhz_nh leq_40mhz_nh zout_40mhz_ohm crossover_mhz margin_deg loop_gain_40mhz_db
  destroy $zplot
  destroy $vplot
  destroy $curplot
  let i = i + 1
end

* repeat the zero-current impedance at the other bias level
* Only the file is written here, so the printed figures stay those of the deck's own level.
let other_level = 1 - boost_level
let vboost_other = other_level*supply_v
let vboostb_other = boost_level*supply_v
alter vboost dc = $&vboost_other
alter vboostb dc = $&vboostb_other
alter vload dc = 1.5
alter iinj acmag = 1
alter vprobe acmag = 0
alter iprobe acmag = 0
ac dec 40 1e5 2e9
let zload = v(out)
let zop = 1/(1/zload - 1/rbench)
let zmag = mag(zop)
if boost_level lt 0.5
  wrdata zout_boost1.txt zmag
else
  wrdata zout_boost0.txt zmag
end
echo "wrote the zero-current impedance at both bias levels"
.endc
.end
