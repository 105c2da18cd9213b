* averaged model card with a parameter the model does not have
.model cavity_tracker_fitted cavity_tracker_avg
+ l_ind=1e-6 r_ind=1.571 c_out=5e-12 r_fb=1e12 r_env=1e12
+ iq_idle=0 iq_track=0 iqo_idle=1e-9 iqo_track=1e-9 i_bias=0
+ fc_idle=100e6 fc_track=200e6 leq_idle=20e-9 leq_track=10e-9 ilim_idle=0.1 ilim_track=0.1
+ r_p=0 r_n=0 e_sw0=0 e_sw1=0 v_diode=0 t_diode=0 t_diode_rise=0
+ i_th_hi=1e-6 i_th_lo=-1e-6 t_on=0 t_off=0 v_th=0.6 r_wrong=1
