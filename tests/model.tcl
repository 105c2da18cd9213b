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
