# Averaged model and its fit

source [file join $root scripts model.tcl]

puts "model fit arithmetic on known answers"
set quiescent 1.65
set rest 3.25
set root_term [expr {sqrt(25 + $quiescent*$quiescent)}]
check class_ab iqo_ma [class_ab_quiescent [expr {$rest + $quiescent}] [expr {$rest - 5 + $root_term}] [expr {$rest + 5 + $root_term}] 10] 1.65 0.01
check_error class_ab_low "supply currents below a class-AB stage" {class_ab_quiescent 4.9 2.0 7.0 10}
check model_error_below model_error_pp [model_error 67.5 68.0] 0.5 1e-9
check model_error_above model_error_pp [model_error 68.0 67.5] 0.5 1e-9
check_error model_error_garbled "an efficiency that is not a number" {model_error abc 68.0}
check_error model_error_zero "an efficiency of zero" {model_error 67.5 0}
check diode_drop_rising v_diode [diode_drop 0 0.5 40 100] 0.8 0.01
check diode_drop_falling v_diode [diode_drop 0.5 0 40 100] 0.8 0.01
check diode_drop_both v_diode [diode_drop 0.3 0.7 50 100] 0.5 0.01
check diode_drop_none v_diode [diode_drop 0 0 0 100] 0 0
check_error diode_drop_negative "a rising share longer than the whole diode time" {diode_drop -0.2 0.7 50 100}
check_error diode_drop_no_time "a diode energy with no conduction time" {diode_drop 0 0 40 100}
check_error diode_drop_garbled "a diode time that is not a number" {diode_drop 0 abc 40 100}
set deck [set_params ".param rload=20 fenv=1e6 vmean=1.5\nrest" {rload 10 vmean 1.2}]
check set_params rload [regexp {rload=10 fenv=1e6 vmean=1.2} $deck] 1 0
check_error set_params_missing "a parameter the deck does not have" {set_params ".param rload=20\n" {vmean 1.2}}
set figures [figures_of "x\nefficiency_pct = 6.7e+01\ntracking_mv = 25.1\n"]
check figures_of efficiency_pct [lindex [need $figures efficiency_pct log] 0] 67.0 1e-9
check_error need_missing "a figure that was not printed" {need $figures switching_mhz log}

# Point the model runs at a folder of the tests
set model_tests [file join $root build tests model]
file delete -force $model_tests
file mkdir $model_tests
spit [file join $model_tests header.spice] ".param vdd=3.3 vdig=1.2\n"
array set env [list SIGNOFF_DIR $model_tests SIGNOFF_HEADER [file join $model_tests header.spice] \
    SIGNOFF_NETLIST "" SIGNOFF_CORNER typ SIGNOFF_VDD 3.3 SIGNOFF_VDIG 1.2]
compile_model

puts "averaged model with only the inductor's resistance, DC output into 20 ohm"
file copy -force [file join $root tests cases model_lossless.spice] [file join $model_tests model.spice]
lassign [run_model lossless {amplitude 0}] lossless_efficiency tracking fsw
check model_lossless efficiency_pct $lossless_efficiency 92.61 0.2

puts "averaged model with a 6 mA band, no delay and 10 nH at the output"
file copy -force [file join $root tests cases model_band.spice] [file join $model_tests model.spice]
lassign [run_model band {amplitude 0}] band_efficiency tracking fsw
check model_band switching_mhz $fsw 137.3 1.5
check model_band tracking_mv $tracking 16.41 0.3
check model_band below_lossless [expr {$band_efficiency < $lossless_efficiency - 1}] 1 0

puts "averaged model with a parameter it does not have"
file copy -force [file join $root tests cases model_garbled.spice] [file join $model_tests model.spice]
check_error model_garbled "a card with an unknown parameter" {run_model garbled {amplitude 0}}

puts "averaged model with no card"
file delete [file join $model_tests model.spice]
check_error model_missing "a missing card" {run_model missing {amplitude 0}}

# Point the block decks at ideal stand-ins of the blocks
set header [string map [list @PDK_ROOT@ $pdk_root @MISMATCH@ "" @SEED@ 1] [slurp [file join $root benches corners typ.spice]]]
spit [file join $model_tests header_kit.spice] $header
set env(SIGNOFF_HEADER) [file join $model_tests header_kit.spice]
set env(SIGNOFF_NETLIST) [file join $root tests cases model_standins.spice]

puts "model fit: on resistance of ideal 2 and 1 ohm switches"
lassign [need [run_deck standin_ron benches/model/power_ron.sp {}] {r_p_ohm r_n_ohm} standin_ron] r_p r_n
check standin_ron r_p_ohm $r_p 2.0 0.02
check standin_ron r_n_ohm $r_n 1.0 0.02

puts "model fit: ideal switches with no dead time and no switching loss"
set figures [run_deck standin_power benches/model/power_fit.sp {voffset 0.6}]
lassign [need $figures {loss_pj cond_pj diode_ns diode_rise_ns diode_pj il_ma delay_rise_ns delay_fall_ns} standin_power] \
    loss cond diode diode_rise diode_energy current rise fall
check standin_power il_positive [expr {$current > 50}] 1 0
# The bench's 0.1 ohm supply resistance carries the PMOS current, and its loss is part of the switching energy.
set supply_loss [expr {0.1*($current*1e-3)**2*0.45*36e-9*1e12}]
check standin_power switching_pj [expr {$loss - $cond - $diode_energy}] $supply_loss [expr {0.2*$supply_loss}]
check standin_power cond_pj $cond [expr {(2*0.45 + 1*0.55)*($current*1e-3)**2*36e-9*1e12}] [expr {0.05*$cond}]
check standin_power diode_ns $diode 0 0.01
check standin_power diode_rise_ns $diode_rise 0 0.01
check standin_power delay_rise_ns $rise 0 0.1
check standin_power delay_fall_ns $fall 0 0.1

puts "model fit: ideal op-amp, 20 ohm sense and a comparator at +-60 mV"
set figures [run_deck standin_opamp benches/model/opamp_fit.sp {boost 1}]
set names {iq_ma iq_sink_ma iq_source_ma isense_ma icmp_ma iref_ma r_fb_ohm leq_nh ilim_src_ma ilim_snk_ma i_th_hi_ma i_th_lo_ma delay_rise_ns delay_fall_ns}
lassign [need $figures $names standin_opamp] iq sink source isense icmp iref r_fb leq src snk hi lo rise fall
check standin_opamp iq_ma $iq 2.0 0.01
check standin_opamp iq_source_ma $source 11.099 0.05
check standin_opamp iq_sink_ma $sink 1.099 0.05
check standin_opamp iqo_ma [class_ab_quiescent $iq $sink $source 10] 1.0 0.05
check standin_opamp isense_ma $isense 0.2 0.001
check standin_opamp icmp_ma $icmp 0.3 0.001
check standin_opamp iref_ma $iref 0.01 0.0005
check standin_opamp r_fb_ohm $r_fb 8e6 1e5
check standin_opamp leq_nh $leq 19.0 1.0
check standin_opamp ilim_src_ma $src 50 0.5
check standin_opamp ilim_snk_ma $snk 50 0.5
check standin_opamp i_th_hi_ma $hi 3.0 0.05
check standin_opamp i_th_lo_ma $lo -3.0 0.05

puts "model fit: the same with twice the comparator's RC"
set slower [file join $model_tests model_standins_slow.spice]
spit $slower [string map {".param cdel=1p" ".param cdel=2p"} [slurp [file join $root tests cases model_standins.spice]]]
set env(SIGNOFF_NETLIST) $slower
set figures [run_deck standin_opamp_slow benches/model/opamp_fit.sp {boost 1}]
lassign [need $figures {delay_rise_ns delay_fall_ns} standin_opamp_slow] rise_slow fall_slow
check standin_opamp_slow delay_rise_step_ns [expr {$rise_slow - $rise}] 0.693 0.15
check standin_opamp_slow delay_fall_step_ns [expr {$fall_slow - $fall}] 0.693 0.15

puts "model fit: a netlist without the power stage"
set empty [file join $model_tests model_standins_empty.spice]
spit $empty "* no cells\n"
set env(SIGNOFF_NETLIST) $empty
check_error standin_missing "a deck whose cell is missing" {run_deck standin_missing benches/model/power_ron.sp {}}
