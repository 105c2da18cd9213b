offset figures on known signals

.param t_fall=16u t_rise=18u t_stop=20u
.csparam t_fall={t_fall}
.csparam t_rise={t_rise}
.csparam t_stop={t_stop}

* Supplies
vdigs digs 0 1.2

* Reset at 1.5 us, done at 14.75 us
vrst rst_n 0 pwl(0 0 1.5u 0 1.501u 1.2)
vdone done 0 pwl(0 0 14.75u 0 14.751u 1.2)

* Tracking bias until 16.5 us and again from 18.5 us, code 38 there and 35 between
xdut dut
.subckt dut
vboost boost 0 pwl(0 0 1.75u 0 1.751u 1.2 16.5u 1.2 16.501u 0 18.5u 0 18.501u 1.2)
vc0 code0 0 pwl(0 0 16.5u 0 16.501u 1.2 18.5u 1.2 18.501u 0)
vc1 code1 0 1.2
vc2 code2 0 pwl(0 1.2 16.5u 1.2 16.501u 0 18.5u 0 18.501u 1.2)
vc3 code3 0 0
vc4 code4 0 0
vc5 code5 0 1.2
xcore core
.ends

* Input difference of -3 mV in reset, then +0.4, -0.9 and +0.6 mV at the three reads
.subckt core
vinn inn 0 0.75
vinp inp inn pwl(0 -3m 1.6u -3m 15u 0.4m 16.2u 0.4m 16.3u -0.9m 18.2u -0.9m 18.3u 0.6m)
.ends

.tran 1n 20u 0 5n

.control
run
let code_at = t_fall
source $ROOT/benches/measure/trim_code.ctl
source $ROOT/benches/measure/offset.ctl
.endc
.end
