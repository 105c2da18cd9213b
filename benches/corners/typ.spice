* typ corner for block benches
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt@MISMATCH@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt@MISMATCH@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ@MISMATCH@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ@MISMATCH@
.option method=gear reltol=1e-3 rshunt=1e9 gmin=1e-11 abstol=1e-10 vntol=1e-5 seed=@SEED@
.temp 27
.param vdd=3.3 vdig=1.2
