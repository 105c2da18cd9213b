* fast transistors hot at low supply, a crossing outside the sign-off corners
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff@MISMATCH@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ff@MISMATCH@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs@MISMATCH@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs@MISMATCH@
.option method=gear reltol=1e-3 rshunt=1e9 gmin=1e-11 abstol=1e-10 vntol=1e-5 seed=@SEED@
.temp 85
.param vdd=3.0 vdig=1.08
