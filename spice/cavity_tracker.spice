* cavity_tracker

.subckt cavity_tracker vdd vss vdig iref clk rst_n en_sw env vout sw done
xcore vdd vss vdig iref env vout sw
+ code0 code1 code2 code3 code4 code5 cal az boost sw_en sign cavity_tracker_core

* Logic inputs at half of vdig
* One threshold, because a 0 to X to 1 input gives the logic two clock edges.
ain [clk rst_n en_sw sign] [clk_d rst_n_d en_sw_d sign_d] logic_in
.model logic_in adc_bridge in_low={0.5*vdig} in_high={0.5*vdig}
+ rise_delay=0.1n fall_delay=0.1n

* Calibration logic, model given by the bench
alogic [clk_d rst_n_d en_sw_d sign_d]
+ [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d az_d boost_d sw_en_d done_d] cal_sar_cosim

* Logic outputs with standard-cell edges
aout [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_d az_d boost_d sw_en_d done_d]
+ [code5 code4 code3 code2 code1 code0 cal az boost sw_en done] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdig} out_undef={0.5*vdig}
+ t_rise=0.2n t_fall=0.2n

.ends cavity_tracker
