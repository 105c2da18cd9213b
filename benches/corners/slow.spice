* slow corner for block benches
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss@MISMATCH@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss@MISMATCH@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs@MISMATCH@
.lib @PDK_ROOT@/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs@MISMATCH@
.option method=gear reltol=1e-3 rshunt=1e9 gmin=1e-11 abstol=1e-10 vntol=1e-5 seed=@SEED@
.temp -20
.param vdd=3.0 vdig=1.08
