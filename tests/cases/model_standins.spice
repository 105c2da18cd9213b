* ideal stand-ins for the blocks of the model's fit
.param cdel=1p

* reference into 1 kohm
.subckt bias vdd vss iref ib_amp ib_ab ib_cmp ib_sense ib_dac
riref iref vss 1k
.ends

* dividers of 4 Mohm, so their currents stay out of the op-amp's
.subckt feedback env out inp inn cal calb vdd vss
r1 env inp 4meg
r2 inp vss 4meg
r3 out inn 4meg
r4 inn vss 4meg
.ends

* integrator of 1 A/V into 1 nF, 10 ohm output up to 50 mA, class-AB supply with 1 mA per device
.subckt opamp vdd vss inp inn out ib ib_ab trim_p trim_n cal calb az azb rep_p rep_n boost boostb
gint vss x inp inn 1
cint x vss 1n
rleak x vss 1e9
bout vss out i = 50m*tanh(v(x,out)/0.5)
bsup vdd vss i = 1m + 25m*tanh(v(x,out)/0.5) + sqrt((50m*tanh(v(x,out)/0.5))^2/4 + 1e-6)
brep rep_p vss v = 20*50m*tanh(v(x,out)/0.5)
rrepn rep_n vss 1k
.ends

.subckt trim_dac vdd vss ib c0 c1 c2 c3 c4 c5 b0 b1 b2 b3 b4 b5 trim_p trim_n boost boostb
rp trim_p vss 1e9
rn trim_n vss 1e9
.ends

* replica voltage passed on, 0.2 mA of supply
.subckt sense vdd vss rep_p rep_n ib vsp vsn
esp vsp vss rep_p vss 1
vsn vsn vss 0
isup vdd vss 0.2m
.ends

* Schmitt trigger at +-60 mV, an RC of 1 kohm and cdel after it, 0.3 mA of supply
.subckt comparator vdd vss inp inn hyst_en ib out
bdec dec vss v = v(vdd,vss)*(0.5 + 0.5*tanh((v(inp,inn) + 0.06*(2*v(out,vss)/v(vdd,vss) - 1))/0.1m))
rdel dec out 1k
cdel out vss {cdel}
isup vdd vss 0.3m
.ends

.subckt level_up vdd vdig vss in out outb
bout out vss v = v(vdd,vss)*(0.5 + 0.5*tanh((v(in,vss) - 0.5*v(vdig,vss))/0.01))
boutb outb vss v = v(vdd,vss) - v(out,vss)
.ends

* both gates follow in at once, with no dead time
.subckt deadtime vdd vss in en sw gp gn vout active snub
bactive active vss v = v(en,vss)
rsnub snub vss 1meg
bp gp vss v = v(vdd,vss)*(0.5 - 0.5*tanh((v(in,vss) - 0.5*v(vdd,vss))/0.01))
bn gn vss v = v(vdd,vss)*(0.5 - 0.5*tanh((v(in,vss) - 0.5*v(vdd,vss))/0.01))
.ends

* switches of 2 ohm (PMOS) and 1 ohm (NMOS)
.subckt power_stage vdd vss gp gn sw
sp vdd sw vdd gp ideal_p
sn sw vss gn vss ideal_n
.model ideal_p sw vt=1.65 vh=0.1 ron=2 roff=1e9
.model ideal_n sw vt=1.65 vh=0.1 ron=1 roff=1e9
.ends

.subckt damper vdd vss en snub sw out
roff sw out 1e9
.ends
