#!/usr/bin/env tclsh
# Project tests

set root [file normalize [file join [file dirname [info script]] ..]]
set passed 0
set failed 0

# Run a deck from tests/cases, with edits, and return its exit status and figures
proc run_case {name deck edits} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $root tests cases $deck]]
    set text [read $handle]
    close $handle
    set text [string map [list {$ROOT} $root] $text]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "case $name: edit target not found: $from"
        }
        set text [string map [list $from $to] $text]
    }
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $text
    close $handle
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder}]
    set figures [dict create]
    set handle [open [file join $folder run.log]]
    foreach line [split [read $handle] \n] {
        if {[regexp {^([a-z_0-9]+) = ([-+0-9.eE]+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    close $handle
    return [list $status $figures]
}

# Compare one printed figure with its known answer
proc expect {name figures key want tolerance} {
    global failed
    if {![dict exists $figures $key]} {
        puts "FAIL $name: $key missing"
        incr failed
        return
    }
    check $name $key [dict get $figures $key] $want $tolerance
}

# Compare one value with its known answer
proc check {name key got want tolerance} {
    global passed failed
    if {abs($got - $want) <= $tolerance} {
        puts "pass $name: $key = $got"
        incr passed
    } else {
        puts "FAIL $name: $key = $got, expected $want +- $tolerance"
        incr failed
    }
}

# Expect a run to fail and print none of the figures
proc expect_failure {name result keys} {
    global passed failed
    lassign $result status figures
    set printed {}
    foreach key $keys {
        if {[dict exists $figures $key]} {lappend printed $key}
    }
    if {$status != 0 && $printed eq {}} {
        puts "pass $name: failed as it must"
        incr passed
    } else {
        puts "FAIL $name: exit $status, printed $printed"
        incr failed
    }
}

# Expect a script to raise an error
proc check_error {name what script} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        puts "pass $name: $what fails ($message)"
        incr passed
    } else {
        puts "FAIL $name: $what gave $message"
        incr failed
    }
}

puts "stop figures on known signals"
lassign [run_case stop_figures stop_figures.sp {}] status figures
expect stop $figures gate_excess_v 0.5 0.005
expect stop $figures worst_case 1 0
expect stop $figures release_ma -6.0 0.05
expect stop $figures hold_ns 120.0 0.2
expect stop $figures settle_max_mv 10.0 0.05

puts "stop figures with the larger excess in the first stop"
lassign [run_case stop_first stop_figures.sp {
    {vsw sw 0 pwl(0 1 305n 1 310n -0.2 315n 1 825n 1 830n -0.5 835n 1)}
    {vsw sw 0 pwl(0 1 305n 1 310n -0.5 315n 1 825n 1 830n -0.2 835n 1)}
}] status figures
expect stop_first $figures gate_excess_v 0.5 0.005
expect stop_first $figures worst_case 0 0
expect stop_first $figures release_ma 4.0 0.05
expect stop_first $figures hold_ns 100.0 0.2

puts "stop figures with gn falling at the stop before the hold"
lassign [run_case stop_handover stop_figures.sp {
    {151n 3.3 300n 3.3 301n 0} {151n 3.3 202n 3.3 203n 0 210n 0 211n 3.3 300n 3.3 301n 0}
}] status figures
expect stop_handover $figures gate_excess_v 0.5 0.005
lassign [run_case stop_handover_first stop_figures.sp {
    {151n 3.3 300n 3.3 301n 0} {151n 3.3 202n 3.3 203n 0 210n 0 211n 3.3 300n 3.3 301n 0}
    {vsw sw 0 pwl(0 1 305n 1 310n -0.2 315n 1 825n 1 830n -0.5 835n 1)}
    {vsw sw 0 pwl(0 1 305n 1 310n -0.5 315n 1 825n 1 830n -0.2 835n 1)}
}] status figures
expect stop_handover_first $figures hold_ns 100.0 0.2
expect stop_handover_first $figures release_ma 4.0 0.05

puts "stop figures with sw flying above the supply instead"
lassign [run_case stop_high stop_figures.sp {
    {830n -0.5 835n 1)} {830n 4.1 835n 1)}
}] status figures
expect stop_high $figures gate_excess_v 0.8 0.005
expect stop_high $figures worst_case 1 0

puts "stop figures at a higher corner supply"
lassign [run_case stop_vdd stop_figures.sp {
    {.csparam vdd_corner=3.3} {.csparam vdd_corner=3.6}
}] status figures
expect stop_vdd $figures gate_excess_v 0.2 0.005

puts "stop figures with no second stop"
expect_failure stop_missing [run_case stop_missing stop_figures.sp {
    {700n 3.3 701n 0)} {700n 3.3 701n 3.3)}
}] {gate_excess_v}

puts "stop figures with the NMOS still on at the end of a case"
expect_failure stop_held [run_case stop_held stop_figures.sp {
    {820n 3.3 821n 0)} {820n 3.3 990n 3.3 991n 0)}
}] {gate_excess_v}

puts "stop figures from a run that ends before the last case"
expect_failure stop_short [run_case stop_short stop_figures.sp {
    {tran 0.1n 1u} {tran 0.1n 900n}
}] {gate_excess_v}

puts "envelope figures on known signals"
lassign [run_case envelope_figures envelope_figures.sp {}] status figures
expect envelope $figures efficiency_pct 59.386 0.1
expect envelope $figures switcher_share_pct 63.146 0.1
expect envelope $figures tracking_mv 21.213 0.1
expect envelope $figures cal_cycles 53.0 0.05
expect envelope $figures trim_code 45 0
expect envelope $figures switching_mhz 40.0 0.5
expect envelope $figures vgs_p_peak_v 3.1 0.01
expect envelope $figures vgd_p_peak_v 3.1 0.01
expect envelope $figures vgs_n_peak_v 2.0 0.01
expect envelope $figures vgd_n_peak_v 3.2 0.01
expect envelope $figures dc_error_mv 12.0 0.05
expect envelope $figures offset_tracking_mv 0.8 0.01
expect envelope $figures diode_ns 1.0 0.05
expect envelope $figures diode_rise_ns 0.56 0.05
expect envelope $figures sw_min_v -1.2 0.01
expect envelope $figures gate_excess_v 0.2 0.01
expect envelope $figures rise_charge_nc 0.06 0.003

puts "envelope figures with the inductor gaining 10 mW over the window"
lassign [run_case envelope_coil envelope_figures.sp {
    {ifeed lx 0 50m} {ifeed lx 0 pwl(0 50m 15.35u 50m 16.35u 150m)}
}] status figures
expect envelope_coil $figures efficiency_pct 62.51 0.1

puts "envelope figures with the inductor giving up 10 mW instead"
lassign [run_case envelope_coil_back envelope_figures.sp {
    {ifeed lx 0 50m} {ifeed lx 0 pwl(0 150m 15.35u 150m 16.35u 50m)}
}] status figures
expect envelope_coil_back $figures efficiency_pct 56.56 0.1

puts "envelope figures with the PMOS gate overstressed instead"
lassign [run_case envelope_gate_p envelope_figures.sp {
    {vgp gp_level 0 0.2} {vgp gp_level 0 -0.5}
}] status figures
expect envelope_gate_p $figures vgs_p_peak_v 3.8 0.01
expect envelope_gate_p $figures gate_excess_v 0.8 0.01

puts "envelope figures at a higher corner supply"
lassign [run_case envelope_gate_vdd envelope_figures.sp {
    {.csparam vdd_corner=3.0} {.csparam vdd_corner=3.6}
}] status figures
expect envelope_gate_vdd $figures gate_excess_v -0.4 0.01

puts "envelope figures with twice the charge on each rise"
lassign [run_case envelope_charge envelope_figures.sp {
    {pulse(0.05 0.15 23.1n 0.1n 0.1n 0.5n 25n)} {pulse(0.05 0.25 23.1n 0.1n 0.1n 0.5n 25n)}
}] status figures
expect envelope_charge $figures rise_charge_nc 0.12 0.005

puts "envelope figures with the output error and the offset reversed"
lassign [run_case envelope_reversed envelope_figures.sp {
    {vdc vdc 0 pwl(0 12m 15.1u 12m 15.101u 0)} {vdc vdc 0 pwl(0 -12m 15.1u -12m 15.101u 0)}
    {vinp inp inn 0.8m} {vinp inp inn -0.8m}
}] status figures
expect envelope_reversed $figures dc_error_mv -12.0 0.05
expect envelope_reversed $figures offset_tracking_mv 0.8 0.01

puts "envelope figures with a ripple of the switching period on the output and the input error"
lassign [run_case envelope_ripple envelope_figures.sp {
    {vswa swa 0 pulse(0 3.3 0 0.5n 0.5n 12n 25n)} {vswa swa 0 pulse(0 3.3 0 0.5n 0.5n 12n 36n)}
    {bout vout 0 v=v(vtrack)+v(verr)+v(vdc)} {bout vout 0 v=v(vtrack)+v(verr)+v(vdc)+v(vripple)
vripple vripple 0 sin(0 20m 27.7777778meg)}
    {vinp inp inn 0.8m} {vinp inp inn sin(0.8m 10m 27.7777778meg)}
}] status figures
expect envelope_ripple $figures dc_error_mv 12.0 0.05
expect envelope_ripple $figures offset_tracking_mv 0.8 0.01

puts "envelope figures with the switch node still before the sine"
set result [run_case envelope_still_before envelope_figures.sp {
    {vswa swa 0 pulse(0 3.3 0 0.5n 0.5n 12n 25n)} {vswa swa 0 pwl(0 0 15.15u 0 15.1505u 3.3 15.162u 3.3 15.1625u 0 15.175u 0 15.1755u 3.3 15.187u 3.3 15.1875u 0)}
}]
expect_failure envelope_still_before $result {dc_error_mv offset_tracking_mv efficiency_pct}

puts "envelope figures from a deck that sets no window"
set result [run_case envelope_no_window envelope_figures.sp {
    {.csparam window_start=15.35u} {}
    {.csparam window_stop=16.35u} {}
}]
expect_failure envelope_no_window $result {efficiency_pct tracking_mv dc_error_mv}

puts "envelope figures from a deck that sets no start of the sine"
set result [run_case envelope_no_sine envelope_figures.sp {
    {.csparam sine_start=15.1u} {}
}]
expect_failure envelope_no_sine $result {efficiency_pct tracking_mv dc_error_mv cal_cycles}

puts "envelope figures with a longer diode conduction"
lassign [run_case envelope_diode envelope_figures.sp {
    {pulse(0 -1.2 13n 0.3n 0.3n 0.6n 25n)} {pulse(0 -1.2 13n 0.3n 0.3n 1.6n 25n)}
}] status figures
expect envelope_diode $figures diode_ns 2.0 0.05
expect envelope_diode $figures diode_rise_ns 0.56 0.05

puts "envelope figures with a switch node that never switches"
set result [run_case envelope_still envelope_figures.sp {
    {vswa swa 0 pulse(0 3.3 0 0.5n 0.5n 12n 25n)} {vswa swa 0 0}
}]
expect_failure envelope_still $result {diode_ns sw_min_v}

puts "envelope figures with calibration never done"
set result [run_case envelope_no_done envelope_figures.sp {
    {vdone done 0 pwl(0 0 14.75u 0 14.751u 1.2)} {vdone done 0 0}
}]
expect_failure envelope_no_done $result {efficiency_pct tracking_mv switcher_share_pct cal_cycles}

puts "envelope figures with calibration done late"
set result [run_case envelope_late envelope_figures.sp {
    {vdone done 0 pwl(0 0 14.75u 0 14.751u 1.2)} {vdone done 0 pwl(0 0 14.95u 0 14.951u 1.2)}
}]
expect_failure envelope_late $result {efficiency_pct tracking_mv switcher_share_pct cal_cycles}

puts "envelope figures from a run that stopped early"
set result [run_case envelope_short envelope_figures.sp {
    {.tran 0.2n 16.65u 0 1n} {.tran 0.2n 16.55u 0 1n}
}]
expect_failure envelope_short $result {efficiency_pct tracking_mv switcher_share_pct cal_cycles vgs_p_peak_v gate_excess_v switching_mhz}

puts "offset figures on known signals"
lassign [run_case offset_figures offset_figures.sp {}] status figures
expect offset $figures offset_untrimmed_mv 3.0 0.01
expect offset $figures offset_tracking_mv 0.4 0.01
expect offset $figures offset_quiescent_mv 0.9 0.01
expect offset $figures offset_retrack_mv 0.6 0.01
expect offset $figures offset_mv 0.9 0.01
expect offset $figures offset_quiescent_signed_mv -0.9 0.01
expect offset $figures trim_code 38 0
expect offset $figures trim_code_quiescent 35 0

puts "offset figures with the sign of every read reversed"
lassign [run_case offset_reversed offset_figures.sp {
    {pwl(0 -3m 1.6u -3m 15u 0.4m 16.2u 0.4m 16.3u -0.9m 18.2u -0.9m 18.3u 0.6m)}
    {pwl(0 3m 1.6u 3m 15u -0.4m 16.2u -0.4m 16.3u 0.9m 18.2u 0.9m 18.3u -0.6m)}
}] status figures
expect offset_reversed $figures offset_untrimmed_mv 3.0 0.01
expect offset_reversed $figures offset_mv 0.9 0.01
expect offset_reversed $figures offset_tracking_signed_mv -0.4 0.01
expect offset_reversed $figures offset_quiescent_signed_mv 0.9 0.01
expect offset_reversed $figures offset_retrack_signed_mv -0.6 0.01

puts "offset figures with the worst read at tracking bias, first"
lassign [run_case offset_worst_first offset_figures.sp {
    {15u 0.4m 16.2u 0.4m} {15u -1.1m 16.2u -1.1m}
}] status figures
expect offset_worst_first $figures offset_tracking_mv 1.1 0.01
expect offset_worst_first $figures offset_mv 1.1 0.01

puts "offset figures with the worst read after the rise, last"
lassign [run_case offset_worst_last offset_figures.sp {
    {18.3u 0.6m} {18.3u 1.2m}
}] status figures
expect offset_worst_last $figures offset_retrack_mv 1.2 0.01
expect offset_worst_last $figures offset_mv 1.2 0.01

puts "offset figures with calibration never done"
set result [run_case offset_no_done offset_figures.sp {
    {vdone done 0 pwl(0 0 14.75u 0 14.751u 1.2)} {vdone done 0 0}
}]
expect_failure offset_no_done $result {offset_mv offset_untrimmed_mv}

puts "offset figures from a run that stopped early"
set result [run_case offset_short offset_figures.sp {
    {.tran 1n 20u 0 5n} {.tran 1n 19.7u 0 5n}
}]
expect_failure offset_short $result {offset_mv offset_untrimmed_mv}

puts "offset figures with the bias never falling"
set result [run_case offset_no_fall offset_figures.sp {
    {1.2 16.5u 1.2 16.501u 0 18.5u 0 18.501u 1.2)} {1.2)}
}]
expect_failure offset_no_fall $result {offset_mv offset_quiescent_mv}

puts "offset figures with the bias falling too late"
set result [run_case offset_late_fall offset_figures.sp {
    {1.2 16.5u 1.2 16.501u 0 18.5u 0 18.501u 1.2)} {1.2 17.2u 1.2 17.201u 0 18.5u 0 18.501u 1.2)}
}]
expect_failure offset_late_fall $result {offset_mv offset_quiescent_mv}

puts "offset figures with the bias never rising again"
set result [run_case offset_no_rise offset_figures.sp {
    {16.501u 0 18.5u 0 18.501u 1.2)} {16.501u 0)}
}]
expect_failure offset_no_rise $result {offset_mv offset_retrack_mv}

puts "offset figures from a deck that sets no changes of en_sw"
set result [run_case offset_no_times offset_figures.sp {
    {.csparam t_fall={t_fall}} {} {let code_at = t_fall} {let code_at = 16u}
}]
expect_failure offset_no_times $result {offset_mv offset_tracking_mv}

puts "trim code from a deck that sets no time to read it"
set result [run_case offset_no_code_time offset_figures.sp {
    {let code_at = t_fall} {}
}]
expect_failure offset_no_code_time $result {trim_code offset_mv}

source [file join $root tests fingers.tcl]
source [file join $root tests crossings.tcl]
source [file join $root tests flow_figures.tcl]
source [file join $root tests datasheet_table.tcl]
source [file join $root tests model.tcl]
source [file join $root tests losses.tcl]
source [file join $root tests sweep_design.tcl]
source [file join $root tests offset_stats.tcl]
source [file join $root tests docpart.tcl]
source [file join $root tests tb_typ.tcl]

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
