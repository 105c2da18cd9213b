# Crossings record on known run logs

# Write one made-up run log
proc write_log {folder text} {
    file mkdir $folder
    set handle [open [file join $folder run.log] w]
    puts $handle $text
    close $handle
}

puts "crossings record from known run logs"
set runs [file join $root build tests crossings runs]
file delete -force [file join $root build tests crossings]
set done "Simulation executed from .control section"
write_log [file join $runs loop_typ] "case near\nphase_margin_deg = 45\ncase far\nphase_margin_deg = 40\ncase high\nphase_margin_deg = 60\n$done"
write_log [file join $runs loop_fast] "case far\nphase_margin_deg = 40\ncase near\nphase_margin_deg = 45\ncase high\nphase_margin_deg = 60\n$done"
write_log [file join $runs loop_slow] "case high\nphase_margin_deg = 60"
set output [file join $root build tests crossings record.md]
exec tclsh [file join $root scripts crossings.tcl] $runs $output {typ slow fast} loop
set handle [open $output]
set record [read $handle]
close $handle
foreach corner {typ fast} {
    set found [regexp "At $corner phase_margin_deg of the loop bench misses \[^\n\]* 2 of 3 cases, worst 40 \\(far\\)" $record]
    check crossings ${corner}_worst_found $found 1 0
}
check crossings range_in_table [regexp {\| phase_margin_deg \| 40 to 60 \| failed \| 40 to 60 \|} $record] 1 0
check crossings garbled_run_failed [regexp {At slow the run failed} $record] 1 0

puts "crossings record from known offset runs with mismatch samples"
set runs [file join $root build tests crossings_samples runs]
file delete -force [file join $root build tests crossings_samples]

# Write one offset run, its worst read given
proc write_offset {runs corner seed offset} {
    global done
    set folder offset_$corner[expr {$seed eq {} ? {} : "_seed$seed"}]
    set retrack [expr {$offset - 0.01}]
    write_log [file join $runs $folder] "offset_mv = $offset\noffset_tracking_mv = $offset\noffset_quiescent_mv = 0.05\noffset_retrack_mv = $retrack\n$done"
}

# Place the worst sample first at typ and last at fast
set offsets {
    typ {0.2 1.9 0.3 0.4 0.5 0.6 0.7 0.8 1.7}
    fast {0.25 1.7 0.3 0.4 0.5 0.6 0.7 0.8 1.9}
    slow {0.1 0.35 0.45 1.6 0.5 0.55 0.6 0.65 0.75}
    fast_cold {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9}
}
foreach {corner values} $offsets {
    foreach seed {{} 1 2 3 4 5 6 7 8} offset $values {
        write_offset $runs $corner $seed $offset
    }
}

# Remove one sample, garble one and drop a figure from one
file delete -force [file join $runs offset_slow_seed4]
write_log [file join $runs offset_slow_seed6] "offset_mv = 0.4x\noffset_tracking_mv = 0.4"
write_log [file join $runs offset_fast_cold_seed5] "offset_mv = 0.5\noffset_tracking_mv = 0.5\noffset_quiescent_mv = 0.05\n$done"

set output [file join $root build tests crossings_samples record.md]
exec tclsh [file join $root scripts crossings.tcl] $runs $output {typ fast slow fast_cold} offset offset {1 2 3 4 5 6 7 8}
set handle [open $output]
set record [read $handle]
close $handle

# Check the worst sample in both orders
check crossings samples_worst_first [regexp {At typ offset_mv of the offset bench misses [^\n]* 2 of 9 cases, worst 1.9 \(sample 1\)} $record] 1 0
check crossings samples_worst_last [regexp {At fast offset_mv of the offset bench misses [^\n]* 2 of 9 cases, worst 1.9 \(sample 8\)} $record] 1 0
check crossings samples_retrack_worst_last [regexp {At fast offset_retrack_mv of the offset bench misses [^\n]* 2 of 9 cases, worst 1.89 \(sample 8\)} $record] 1 0
check crossings samples_range [regexp {\| offset_mv \| 0.2 to 1.9 \| 0.25 to 1.9 \| 0.1 to 1.6 \(7 of 9 runs\) \| 0.1 to 0.9 \|} $record] 1 0

# Check the missing and garbled samples
check crossings samples_missing [regexp {At slow the offset bench failed in sample 4 \(not run\)} $record] 1 0
check crossings samples_garbled [regexp {At slow the offset bench failed in sample 6 \(offset_mv printed as 0.4x\)} $record] 1 0
check crossings samples_failed_listed [regexp {At slow these runs failed: sample 4 \(not run\), sample 6 \(offset_mv printed as 0.4x\)\.} $record] 1 0
check crossings samples_others_held [regexp {At slow offset_mv of the offset bench misses [^\n]* 1 of 7 cases, worst 1.6 \(sample 3\)} $record] 1 0
check crossings samples_figure_dropped [regexp {At fast_cold the offset bench did not print offset_retrack_mv in sample 5\.} $record] 1 0
check crossings samples_figure_dropped_table [regexp {\| offset_retrack_mv \| [^\n]* \| 0.09 to 0.89 \(8 of 9 runs\) \|} $record] 1 0
check crossings samples_clean_corner [regexp {At fast_cold offset_mv} $record] 0 0

# Refuse sampled benches without seeds
check_error crossings_no_seeds "a sampled bench without seeds" {
    exec tclsh [file join $root scripts crossings.tcl] $runs $output {typ} offset offset {}
}
