Op-amp output swing at 25 mA

.param boost=1

* set the supply and the bias sinks
vsup vdd 0 {vdd}
vgnd vss 0 0
iamp ib vss 10u
* The class-AB sink is the bias cell's, 0.6 of the reference.
iab ib_ab vss 6u
idac ib_dac vss 10u

* feed env through 50 ohm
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

* close the loop and load it with 20 ohm to a source
xfb env out inp inn cal calb vdd vss feedback
xamp vdd vss inp inn out ib ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb opamp
cout out 0 5p
rload out load_src 20
vload load_src 0 0.7

.control
set num_threads=1
let levels = vector(2)
let levels[0] = 0.7
let levels[1] = 2.2
let currents = vector(3)
let currents[0] = 0
let currents[1] = 25e-3
let currents[2] = -25e-3
let vref = 0

* compare each loaded output with the unloaded one at the same level
let v = 0
while v < 2
  let c = 0
  while c < 3
    let venv_val = levels[v]
    let vload_val = levels[v] - 20*currents[c]
    let iout_ma = 1000*currents[c]
    alter venv dc = $&venv_val
    alter vload dc = $&vload_val
    op
    let vout_v = v(out)
    if c = 0
      let vref = vout_v
    else
      let swing_error_mv = 1000*(vout_v - vref)
      echo "case vout $&venv_val V op-amp current $&iout_ma mA"
      print swing_error_mv
    end
    destroy $curplot
    let c = c + 1
  end
  let v = v + 1
end
.endc
.end
