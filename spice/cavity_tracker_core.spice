* cavity_tracker_core

.subckt cavity_tracker_core vdd vss vdig iref env vout sw
+ code0 code1 code2 code3 code4 code5 cal az boost sw_en sign

* Bias
xbias vdd vss iref ib_amp ib_ab ib_cmp ib_sense ib_dac bias

* Linear path
xfeedback env vout inp inn cal_h calb_h vdd vss feedback
xopamp vdd vss inp inn vout ib_amp ib_ab trim_p trim_n cal_h calb_h az_h azb_h
+ rep_p rep_n boost_h boost_hb opamp
xtrim vdd vss ib_dac code0_h code1_h code2_h code3_h code4_h code5_h
+ code0_hb code1_hb code2_hb code3_hb code4_hb code5_hb trim_p trim_n boost_h boost_hb trim_dac

* Switching path
xsense vdd vss rep_p rep_n ib_sense vsp vsn sense
xcomparator vdd vss vsp vsn calb_h ib_cmp cmp comparator

* Dead-time buffer, power stage and damper
* They form a subcircuit of their own, so that the offset bench can leave them out.
xswitcher vdd vss cmp sw_en_h sw vout gp gn cavity_tracker_switcher

* Logic to vdd level
xup0 vdd vdig vss code0 code0_h code0_hb level_up
xup1 vdd vdig vss code1 code1_h code1_hb level_up
xup2 vdd vdig vss code2 code2_h code2_hb level_up
xup3 vdd vdig vss code3 code3_h code3_hb level_up
xup4 vdd vdig vss code4 code4_h code4_hb level_up
xup5 vdd vdig vss code5 code5_h code5_hb level_up
xupcal vdd vdig vss cal cal_h calb_h level_up
xupaz vdd vdig vss az az_h azb_h level_up
xupboost vdd vdig vss boost boost_h boost_hb level_up
xupsw vdd vdig vss sw_en sw_en_h sw_en_hb level_up

* Comparator sign to the logic
xdown vdig vss cmp sign level_down

* Output capacitor, 4 x 835 um2 for 5 pF
xcout vout vss cap_cmim w=28.9u l=28.9u m=4

* Supply decoupling, 26 x 2500 um2 for about 100 pF
xdecouple vdd vss cap_cmim w=50u l=50u m=26

* Wire load estimates between blocks
cw_sw sw vss 0.5p
cw_gp gp vss 0.3p
cw_gn gn vss 0.3p
cw_vout vout vss 0.2p
cw_rep_p rep_p vss 20f
cw_rep_n rep_n vss 20f
cw_vsp vsp vss 20f
cw_vsn vsn vss 20f
cw_cmp cmp vss 20f
cw_trim_p trim_p vss 20f
cw_trim_n trim_n vss 20f
cw_inn inn vss 10f
cw_inp inp vss 10f

.ends cavity_tracker_core
