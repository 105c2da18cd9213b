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
