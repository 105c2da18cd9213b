# Loss figures and loss table on known inputs

set loss_figures {
    loss_inductor_mw loss_conduction_mw loss_gate_mw loss_diode_mw loss_opamp_quiescent_mw
    loss_opamp_ripple_mw loss_bias_mw loss_rest_mw stored_mw loss_total_mw loss_sum_mw loss_balance_pct
}

puts "loss figures on known signals"
lassign [run_case losses_known losses_known.sp {}] status figures
expect losses $figures loss_inductor_mw 9.8 0.005
expect losses $figures loss_conduction_mw 29.97 0.005
expect losses $figures loss_diode_mw 0.0 0.0001
expect losses $figures loss_gate_mw 9.9 0.005
expect losses $figures loss_opamp_quiescent_mw 23.1 0.005
expect losses $figures loss_opamp_ripple_mw 1.0832 0.001
expect losses $figures loss_bias_mw 0.198 0.0005
expect losses $figures loss_rest_mw 15.936 0.005
expect losses $figures stored_mw 4.0 0.005
expect losses $figures loss_total_mw 263.517 0.01
expect losses $figures loss_sum_mw 93.987 0.02
expect losses $figures loss_balance_pct -64.334 0.01

puts "loss figures with the output stage sinking first"
lassign [run_case losses_swapped losses_known.sp {
    {let amp_out_p_ids = 3m + 2m * v(pa) - 1.5m * v(pb)} {let amp_out_p_ids = 3m - 1.5m * v(pa) + 3m * v(pb)}
    {let amp_out_n_ids = 3m - 1.5m * v(pa) + 3m * v(pb)} {let amp_out_n_ids = 3m + 2m * v(pa) - 1.5m * v(pb)}
}] status figures
expect losses_swapped $figures loss_opamp_quiescent_mw 23.1 0.005
expect losses_swapped $figures loss_opamp_ripple_mw 1.0685 0.001
expect losses_swapped $figures loss_rest_mw 15.951 0.005

puts "loss figures with the inductor current falling"
lassign [run_case losses_falling losses_known.sp {
    {pwl(0 60m 0.2u 60m 1u 100m)} {pwl(0 100m 0.2u 100m 1u 60m)}
}] status figures
expect losses_falling $figures loss_inductor_mw 9.8 0.005
expect losses_falling $figures stored_mw -4.0 0.005

puts "loss figures with the switch node beyond both rails"
lassign [run_case losses_beyond losses_known.sp {
    {ifeed 0 sw pwl(0 60m 0.2u 60m 1u 100m)} {ifeed 0 a pwl(0 60m 0.2u 60m 1u 100m)
vswa swa 0 pulse(0 3.3 0 0.1n 0.1n 49.9n 100n)
vswb swb 0 pulse(0 0.5 0.1n 0.1n 0.1n 9.9n 100n)
vswc swc 0 pulse(0 -1.0 50.1n 0.1n 0.1n 9.9n 100n)
bsw sw 0 v=v(swa)+v(swb)+v(swc)}
    {lbuck sw lx 1u} {lbuck a lx 1u}
}] status figures
expect losses_beyond $figures loss_diode_mw 2.239 0.02
expect losses_beyond $figures loss_conduction_mw 27.661 0.02

puts "loss figures with the PMOS gate kicked above vdd"
lassign [run_case losses_kick losses_known.sp {
    {vgp gp 0 pulse(3.3 0 5n 1n 1n 39n 100n)} {vgp gp 0 pulse(3.5 0 5n 1n 1n 39n 100n)}
}] status figures
expect losses_kick $figures loss_gate_mw 2.097 0.01

puts "loss figures with a gate driver's vector missing"
set result [run_case losses_missing losses_known.sp {
    {let drive_n_ids = 1m + 0 * time} {}
}]
expect_failure losses_missing $result $loss_figures

puts "loss figures with the inductor's node lx missing"
set result [run_case losses_no_lx losses_known.sp {
    {lbuck sw lx 1u} {lbuck sw lb 1u}
    {rbuck lx vout 1.5} {rbuck lb vout 1.5}
}]
expect_failure losses_no_lx $result $loss_figures

puts "loss figures with no window"
set result [run_case losses_no_window losses_known.sp {
    {let win_stop = 1u} {}
}]
expect_failure losses_no_window $result $loss_figures

puts "loss figures with a window past the end of the run"
set result [run_case losses_short losses_known.sp {
    {.tran 0.1n 1u 0 0.1n} {.tran 0.1n 0.9u 0 0.1n}
}]
expect_failure losses_short $result $loss_figures

# Run the table generator on a fresh copy of the document
proc losses_table {name logs} {
    global root
    set folder [file join $root build tests $name]
    file delete -force $folder
    file mkdir $folder
    set doc [file join $folder losses.md]
    file copy [file join $root tests cases losses doc.md] $doc
    set paths [lmap log $logs {file join $root tests cases losses $log}]
    set status [catch {exec tclsh [file join $root scripts losses.tcl] "a test" $doc {*}$paths 2>@1} output]
    set handle [open $doc]
    set text [read $handle]
    close $handle
    return [list $status $text $output]
}

# Expect the generator to fail with a message and leave the document alone
proc losses_table_failure {name logs pattern} {
    global passed failed root
    lassign [losses_table $name $logs] status text output
    set handle [open [file join $root tests cases losses doc.md]]
    set original [read $handle]
    close $handle
    if {$status != 0 && [regexp -- $pattern $output] && $text eq $original} {
        puts "pass $name: fails with '[lindex [regexp -inline -line {^error: .*$} $output] 0]'"
        incr passed
    } else {
        puts "FAIL $name: exit $status, output '$output'"
        incr failed
    }
}

puts "loss table from known logs"
lassign [losses_table losses_table {envelope_typ/run.log envelope_slow/run.log envelope_fast/run.log}] status text output
check losses_table exit_status $status 0 0
check losses_table typ_inductor [regexp {\| Inductor resistance \| 9\.80 \| 7\.50 \| 11\.25 \|} $text] 1 0
check losses_table slow_balance [regexp {\| Sum against supply less load \(%\) \| 0\.50 \| -1\.50 \| 1\.00 \|} $text] 1 0
check losses_table sweep_kept [regexp {<!-- sweep begin -->\nSweep text kept\.\n<!-- sweep end -->} $text] 1 0
check losses_table intro_kept [string match "# Losses*Text before the table.*" $text] 1 0
check losses_table old_table_gone [string match *stale* $text] 0 0

puts "loss table from logs given in another order"
lassign [losses_table losses_table_order {envelope_fast/run.log envelope_typ/run.log envelope_slow/run.log}] status text output
check losses_table_order typ_first [regexp {\| Inductor resistance \| 9\.80 \| 7\.50 \| 11\.25 \|} $text] 1 0

puts "loss table without a corner's log"
losses_table_failure losses_table_no_fast {envelope_typ/run.log envelope_slow/run.log} {no log for fast}

puts "loss table from a log without a loss figure"
losses_table_failure losses_table_no_figure {envelope_typ/run.log envelope_slow/run.log envelope_fast_no_gate/run.log} {holds no loss_gate_mw}

puts "loss table from a garbled log"
losses_table_failure losses_table_garbled {envelope_typ/run.log envelope_slow/run.log envelope_fast_garbled/run.log} {not a number}

puts "loss table from a log that does not exist"
losses_table_failure losses_table_absent {envelope_typ/run.log envelope_slow/run.log envelope_fast_absent/run.log} {no log}

puts "loss table with the losses short of the supply less the load"
losses_table_failure losses_table_unbalanced {envelope_typ/run.log envelope_slow_unbalanced/run.log envelope_fast/run.log} {outside 2}
