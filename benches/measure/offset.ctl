* offset figures

.control
* Take the changes of en_sw and the end that the deck sets
let fall_at = 0
let rise_at = 0
let stop_at = 0
let fall_at = t_fall
let rise_at = t_rise
let stop_at = t_stop
if fall_at < 2u
  echo "error: the deck sets no fall of en_sw"
  quit 1
end
if rise_at < fall_at + 1.5u
  echo "error: the deck sets no rise of en_sw after its fall"
  quit 1
end
if stop_at < rise_at + 1.5u
  echo "error: the deck sets no end after the rise of en_sw"
  quit 1
end

* Refuse a run that stopped early
let t_end = time[length(time) - 1]
let t_last = stop_at - 10n
if t_end < t_last
  echo "error: the transient stopped at $&t_end s"
  quit 1
end

let vhalf = v(digs)[length(v(digs)) - 1] / 2

* Find done and each change of the bias, one microsecond ahead of its read
let t_done = 1
meas tran t_done when v(done)=$&vhalf rise=1
let t_done_last = fall_at - 0.6u
if t_done > t_done_last
  echo "error: calibration not done by $&t_done_last s"
  quit 1
end
let t_bias_fall = 1
meas tran t_bias_fall when v(xdut.boost)=$&vhalf fall=1 from=$&fall_at
let t_fall_last = rise_at - 1u
if t_bias_fall > t_fall_last
  echo "error: the bias had not fallen by $&t_fall_last s"
  quit 1
end
let t_bias_rise = 1
meas tran t_bias_rise when v(xdut.boost)=$&vhalf rise=1 from=$&rise_at
let t_rise_last = stop_at - 1u
if t_bias_rise > t_rise_last
  echo "error: the bias had not risen by $&t_rise_last s"
  quit 1
end

* Average the input offset in reset, at tracking bias, after the fall and after the rise
let vin = v(xdut.xcore.inp) - v(xdut.xcore.inn)
meas tran before avg vin from=1u to=1.5u
let track_from = fall_at - 0.5u
meas tran tracking avg vin from=$&track_from to=$&fall_at
let quiet_from = rise_at - 0.5u
meas tran quiet avg vin from=$&quiet_from to=$&rise_at
let again_from = stop_at - 0.5u
meas tran again avg vin from=$&again_from to=$&stop_at
let offset_untrimmed_mv = 1000 * abs(before)
let offset_tracking_mv = 1000 * abs(tracking)
let offset_quiescent_mv = 1000 * abs(quiet)
let offset_retrack_mv = 1000 * abs(again)

* Read the code at quiescent bias, beside the tracking code of trim_code.ctl
meas tran trim_code_quiescent find code_wave at=$&rise_at

* Take the worst of the three reads
let offset_mv = offset_tracking_mv
if offset_quiescent_mv > offset_mv
  let offset_mv = offset_quiescent_mv
end
if offset_retrack_mv > offset_mv
  let offset_mv = offset_retrack_mv
end
let offset_untrimmed_signed_mv = 1000 * before
let offset_tracking_signed_mv = 1000 * tracking
let offset_quiescent_signed_mv = 1000 * quiet
let offset_retrack_signed_mv = 1000 * again

print offset_mv offset_tracking_mv offset_quiescent_mv offset_retrack_mv offset_untrimmed_mv
print trim_code trim_code_quiescent
print offset_tracking_signed_mv offset_quiescent_signed_mv offset_retrack_signed_mv offset_untrimmed_signed_mv
.endc
.end
