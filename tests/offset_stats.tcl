# Offset statistics over mismatch samples

source [file join $root scripts offset_stats.tcl]
set offset_cases [file join $root tests cases offset_stats]

puts "offset statistics on known values"
lassign [mean_sigma {0.2 -0.4 0.8}] mean sigma
check offset_stats_mean mean $mean 0.2 1e-9
check offset_stats_sigma sigma $sigma 0.6 1e-9
lassign [mean_sigma {3.0 -1.0 0.5}] mean sigma
check offset_stats_mean_untrimmed mean $mean 0.83333 1e-4
check offset_stats_sigma_untrimmed sigma $sigma 2.02073 1e-4
check offset_stats_largest_last index [largest {1.0 2.0 3.0}] 2 0
check offset_stats_largest_first index [largest {3.0 2.0 1.0}] 0 0
check offset_stats_seed_range count [llength [seed_list "1-30"]] 30 0
check offset_stats_seed_words last [lindex [seed_list "1 4 8"] end] 8 0

puts "offset statistics from three run logs"
set table [offset_table $offset_cases typ {1 2 3}]
lassign [mean_sigma [dict get $table offset_mv]] mean sigma
check offset_stats_logs offset_mv_mean $mean 0.46667 1e-4
check offset_stats_logs offset_mv_sigma $sigma 0.30551 1e-4
lassign [mean_sigma [dict get $table offset_tracking_signed_mv]] mean sigma
check offset_stats_logs offset_tracking_signed_mv_mean $mean 0.1 1e-9
lassign [mean_sigma [dict get $table offset_quiescent_signed_mv]] mean sigma
check offset_stats_logs offset_quiescent_signed_mv_mean $mean 0.33333 1e-4
lassign [mean_sigma [dict get $table offset_untrimmed_signed_mv]] mean sigma
check offset_stats_logs offset_untrimmed_signed_mv_mean $mean 0.83333 1e-4
check offset_stats_logs trim_code_second [lindex [dict get $table trim_code] 1] 33 0
check offset_stats_logs trim_code_quiescent_second [lindex [dict get $table trim_code_quiescent] 1] 31 0

puts "offset record with its findings kept"
set record_folder [file join $root build tests offset_stats]
file delete -force $record_folder
file mkdir $record_folder
set record [file join $record_folder offset_stats.md]
set handle [open $record w]
puts $handle "# old record\n\n## Findings\n\nA finding kept by hand."
close $handle
write_record $record $table typ "a test run"
set handle [open $record]
set text [read $handle]
close $handle
check offset_stats_record findings_kept [regexp {## Findings\n\nA finding kept by hand\.} $text] 1 0
check offset_stats_record worst_trimmed [regexp {\| Trimmed offset, worst read, magnitude \(mV\) \| 0\.467 \| 0\.306 \| 0\.200 \| 0\.800 \| 3 \|} $text] 1 0
check offset_stats_record worst_untrimmed [regexp {\| Untrimmed offset, signed \(mV\) \| 0\.833 \| 2\.021 \| -1\.000 \| 3\.000 \| 1 \|} $text] 1 0
check offset_stats_record sample_row [regexp {\| 2 \| -1\.000 \| -0\.400 \| \+0\.300 \| 33 \| 31 \|} $text] 1 0

puts "offset statistics from missing or garbled input"
check_error offset_stats_garbled "a figure that is not a number" {offset_table $offset_cases typ {1 4}}
check_error offset_stats_missing_figure "a log without offset_mv" {offset_table $offset_cases typ {1 5}}
check_error offset_stats_missing_log "a seed with no run log" {offset_table $offset_cases typ {1 6}}
check_error offset_stats_one_value "a single sample" {mean_sigma {0.5}}
check_error offset_stats_bad_seed "a seed that is not a number" {seed_list "1 x"}
check_error offset_stats_backward_range "a backward seed range" {seed_list "30-1"}
set status [catch {exec tclsh [file join $root scripts offset_stats.tcl] $offset_cases typ "1-3" $record "" 2>@1} message]
check offset_stats_unnamed_run exit_status $status 1 0

puts "signed offset figures on known signals, in both signs"
lassign [run_case offset_signed offset_figures.sp {}] status figures
expect offset_signed $figures offset_untrimmed_signed_mv -3.0 0.01
expect offset_signed $figures offset_tracking_signed_mv 0.4 0.01
expect offset_signed $figures offset_quiescent_signed_mv -0.9 0.01
lassign [run_case offset_signed_reversed offset_figures.sp {
    {pwl(0 -3m 1.6u -3m 15u 0.4m 16.2u 0.4m 16.3u -0.9m 18.2u -0.9m 18.3u 0.6m)}
    {pwl(0 3m 1.6u 3m 15u -0.4m 16.2u -0.4m 16.3u 0.9m 18.2u 0.9m 18.3u -0.6m)}
}] status figures
expect offset_signed_reversed $figures offset_untrimmed_signed_mv 3.0 0.01
expect offset_signed_reversed $figures offset_tracking_signed_mv -0.4 0.01
expect offset_signed_reversed $figures offset_quiescent_signed_mv 0.9 0.01
set result [run_case offset_signed_no_done offset_figures.sp {
    {vdone done 0 pwl(0 0 14.75u 0 14.751u 1.2)} {vdone done 0 0}
}]
expect_failure offset_signed_no_done $result {offset_tracking_signed_mv offset_quiescent_signed_mv offset_untrimmed_signed_mv}
