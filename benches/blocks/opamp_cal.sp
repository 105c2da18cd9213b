Op-amp calibration read gain

* set the supply and the bias sinks
vsup vdd 0 {vdd}
vgnd vss 0 0
iamp ib vss 10u
* The class-AB sink is the bias cell's, 0.6 of the reference.
iab ib_ab vss 6u
idac ib_dac vss 10u

* feed env through 50 ohm at the 1.5 V mid level
venv env_src 0 1.5
renv env_src env 50

* enter calibration and release az after 100 ns
vcal cal_src 0 {vdd}
rcal cal_src cal 100
vcalb calb_src 0 0
rcalb calb_src calb 100
vaz az_src 0 pulse({vdd} 0 100n 1n 1n 1 2)
raz az_src az 100
vazb azb_src 0 pulse(0 {vdd} 100n 1n 1n 1 2)
razb azb_src azb 100

* select the bias level, the control loop sets it
vboost boost 0 0
vboostb boostb 0 {vdd}

* set the trim to code 32
vhi hi 0 {vdd}
vlo lo 0 0
xdac vdd vss ib_dac lo lo lo lo lo hi hi hi hi hi hi lo trim_p trim_n boost boostb trim_dac

* hold the replica drains where the sense block holds them
vrepp rep_p_src 0 1.0
rrepp rep_p rep_p_src 10
vrepn rep_n_src 0 {vdd-1.0}
rrepn rep_n rep_n_src 10

* insert the residual offset at inp
xfb env out inp_fb inn cal calb vdd vss feedback
vres inp_fb inp 0
xamp vdd vss inp inn out ib ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb opamp

* load the output with the MIM and the PA
cout out 0 5p
rpa out 0 1e9
.csparam vsupply = {vdd}

.control
set num_threads=1
save i(vrepp) i(vrepn) v(out)
let sensed_plus = 0
let sensed_minus = 0
let read_gain_mv_per_mv = 0
let residual_balance_mv = 0
let balance = 0
let loads = vector(2)
let loads[0] = 1e9
let loads[1] = 20
* run both bias levels, quiescent first
let vhigh = vsupply
let b = 0
while b < 2
  let vbst = b*vhigh
  let vbstb = (1 - b)*vhigh
  alter vboost dc = $&vbst
  alter vboostb dc = $&vbstb

  let j = 0
  while j < 2
    let rpa_val = loads[j]
    alter rpa = $&rpa_val

    * find the residual that balances the read, by bisection
    let low = -30e-3
    let high = 30e-3
    let n = 0
    while n < 16
      let mid = (low + high)/2
      alter vres dc = $&mid
      tran 1n 350n
      meas tran read_end find i(vrepp) at=350n
      meas tran readn_end find i(vrepn) at=350n
      let sensed = 2e6*(read_end + readn_end)
      if sensed lt 0
        let high = mid
      else
        let low = mid
      end
      destroy $curplot
      let n = n + 1
    end
    let balance = (low + high)/2

    * read 0.5 mV either side of balance after one 250 ns cycle
    let vplus = balance - 0.5e-3
    alter vres dc = $&vplus
    tran 1n 350n
    meas tran rp_plus find i(vrepp) at=350n
    meas tran rn_plus find i(vrepn) at=350n
    let sensed_plus = 2e6*(rp_plus + rn_plus)
    destroy $curplot
    let vminus = balance + 0.5e-3
    alter vres dc = $&vminus
    tran 1n 350n
    meas tran rp_minus find i(vrepp) at=350n
    meas tran rn_minus find i(vrepn) at=350n
    let sensed_minus = 2e6*(rp_minus + rn_minus)
    destroy $curplot
    let read_gain_mv_per_mv = sensed_plus - sensed_minus
    let residual_balance_mv = 1000*balance
    if b = 0
      echo "case quiescent bias PA load $&rpa_val ohm"
    else
      echo "case tracking bias PA load $&rpa_val ohm"
    end
    print read_gain_mv_per_mv residual_balance_mv
    let j = j + 1
  end
  let b = b + 1
end
.endc
.end
