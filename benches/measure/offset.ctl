* offset figures

.control
* Refuse a run that stopped early
let t_end = time[length(time) - 1]
if t_end < 8.99u
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

let vhalf = v(digs)[length(v(digs)) - 1] / 2

* Average the input offset in reset and after calibration
let vin = v(xdut.xcore.inp) - v(xdut.xcore.inn)
meas tran before avg vin from=1u to=1.5u
let t_done = 1
meas tran t_done when v(done)=$&vhalf rise=1
if t_done > 8.4u
  echo "error: calibration not done by 8.4 us"
  quit 1
end
meas tran after avg vin from=8.5u to=9u
let offset_untrimmed_mv = 1000 * abs(before)
let offset_mv = 1000 * abs(after)
let offset_untrimmed_signed_mv = 1000 * before
let offset_signed_mv = 1000 * after

print offset_mv offset_untrimmed_mv trim_code offset_signed_mv offset_untrimmed_signed_mv
.endc
.end
