* trim code at the time the deck sets

.control
* Take the time of the read, which the deck sets as code_at
let read_at = 0
let read_at = code_at
if read_at < 1n
  echo "error: the deck sets no time for the trim code"
  quit 1
end

let vhalf = v(digs)[length(v(digs)) - 1] / 2
let code_low = (v(xdut.code0) gt vhalf) + 2 * (v(xdut.code1) gt vhalf) + 4 * (v(xdut.code2) gt vhalf)
let code_high = 8 * (v(xdut.code3) gt vhalf) + 16 * (v(xdut.code4) gt vhalf) + 32 * (v(xdut.code5) gt vhalf)
let code_wave = code_low + code_high
meas tran trim_code find code_wave at=$&read_at
.endc
.end
