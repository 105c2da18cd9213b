* cavity_tracker_switcher

.subckt cavity_tracker_switcher vdd vss cmp sw_en_h sw vout gp gn

xdeadtime vdd vss cmp sw_en_h sw gp gn vout active snub deadtime
xpower vdd vss gp gn sw power_stage
xdamper vdd vss active snub sw vout damper

.ends cavity_tracker_switcher
