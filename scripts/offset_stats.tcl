#!/usr/bin/env tclsh
# Offset statistics over mismatch samples

source [file join [file dirname [info script]] docpart.tcl]

set offset_figures {offset_mv offset_untrimmed_mv offset_tracking_signed_mv offset_quiescent_signed_mv
    offset_untrimmed_signed_mv trim_code trim_code_quiescent}

# Expand a seed list such as "1-30" or "1 4 8"
proc seed_list {text} {
    set seeds {}
    foreach word $text {
        if {[regexp {^([0-9]+)-([0-9]+)$} $word -> first last]} {
            if {$last < $first} {error "seed range $word runs backwards"}
            for {set seed $first} {$seed <= $last} {incr seed} {lappend seeds $seed}
        } elseif {[string is digit -strict $word]} {
            lappend seeds $word
        } else {
            error "seed '$word' is not a number or a range"
        }
    }
    if {$seeds eq {}} {error "no seeds given"}
    return $seeds
}

# Read the figures of one offset run log, or raise an error
proc offset_run {log} {
    global offset_figures
    if {![file exists $log]} {error "no run log $log"}
    set handle [open $log]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) = (\S+)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    set values {}
    foreach key $offset_figures {
        if {![dict exists $figures $key]} {error "$log: $key missing"}
        set value [dict get $figures $key]
        if {![string is double -strict $value]} {error "$log: $key = '$value' is not a number"}
        lappend values $value
    }
    return $values
}

# Return the mean and the sample standard deviation
proc mean_sigma {values} {
    set count [llength $values]
    if {$count < 2} {error "$count values, at least 2 are needed"}
    set sum 0.0
    foreach value $values {set sum [expr {$sum + $value}]}
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {set squares [expr {$squares + ($value - $mean)**2}]}
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# Return the index of the largest value, the first of equals
proc largest {values} {
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {set best $i}
    }
    return $best
}

# Collect every seed's figures into columns
proc offset_table {runs corner seeds} {
    global offset_figures
    set table [dict create seed $seeds]
    foreach key $offset_figures {dict set table $key {}}
    foreach seed $seeds {
        set log [file join $runs offset_${corner}_seed$seed run.log]
        foreach key $offset_figures value [offset_run $log] {
            dict lappend table $key $value
        }
    }
    return $table
}

# Write the record, keeping the findings below it
proc write_record {output table corner run} {
    set seeds [dict get $table seed]
    set count [llength $seeds]
    set lines {}
    lappend lines "# Offset over mismatch samples"
    lappend lines ""
    lappend lines "This record is generated. The offset bench was run at the $corner corner for $count fixed-seed mismatch samples (seeds [lindex $seeds 0] to [lindex $seeds end]) with `make sim BENCH=offset CORNER=$corner SEED=N`, which `make offset-stats` runs two at a time, and scripts/offset_stats.tcl wrote the tables below from the run logs. The figures come from $run. The untrimmed offset is the op-amp's input offset at code 32 in reset, at quiescent bias. The trimmed offset is read at tracking bias after the searches, at quiescent bias after en_sw has fallen and at tracking bias after it has risen again, and its magnitude is the worst of the three reads. A positive value means that inp sits above inn. The findings at the end are not generated, and are kept when the tables are generated again."
    lappend lines ""
    lappend lines "| Figure | Mean | Sigma | Smallest | Largest | Worst seed |"
    lappend lines "|---|---|---|---|---|---|"
    foreach {key label} {
        offset_mv "Trimmed offset, worst read, magnitude (mV)"
        offset_untrimmed_mv "Untrimmed offset, magnitude (mV)"
        offset_tracking_signed_mv "Trimmed offset at tracking bias, signed (mV)"
        offset_quiescent_signed_mv "Trimmed offset at quiescent bias, signed (mV)"
        offset_untrimmed_signed_mv "Untrimmed offset, signed (mV)"
    } {
        set values [dict get $table $key]
        lassign [mean_sigma $values] mean sigma
        set sorted [lsort -real $values]
        set worst [lindex $seeds [largest [lmap value $values {expr {abs($value)}}]]]
        lappend lines [format "| %s | %.3f | %.3f | %.3f | %.3f | %s |" $label $mean $sigma \
            [lindex $sorted 0] [lindex $sorted end] $worst]
    }
    lappend lines ""
    lappend lines "## Samples"
    lappend lines ""
    lappend lines "| Seed | Untrimmed (mV) | Tracking (mV) | Quiescent (mV) | Tracking code | Quiescent code |"
    lappend lines "|---|---|---|---|---|---|"
    foreach seed $seeds untrimmed [dict get $table offset_untrimmed_signed_mv] \
        tracking [dict get $table offset_tracking_signed_mv] quiescent [dict get $table offset_quiescent_signed_mv] \
        code [dict get $table trim_code] code_quiescent [dict get $table trim_code_quiescent] {
        lappend lines [format "| %s | %+.3f | %+.3f | %+.3f | %d | %d |" $seed $untrimmed $tracking $quiescent \
            [expr {round($code)}] [expr {round($code_quiescent)}]]
    }
    write_keeping_findings $output "[join $lines \n]\n"
}

# Run only when called, not when sourced
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: offset_stats.tcl RUNS CORNER SEEDS OUTPUT RUN"
        exit 1
    }
    lassign $argv runs corner seeds output run
    if {[catch {
        if {[string trim $run] eq {}} {error "name the run"}
        set seeds [seed_list $seeds]
        puts "reading [llength $seeds] offset runs at $corner from $runs"
        set table [offset_table $runs $corner $seeds]
        write_record $output $table $corner $run
        foreach key {offset_mv offset_untrimmed_mv offset_tracking_signed_mv offset_quiescent_signed_mv offset_untrimmed_signed_mv} {
            lassign [mean_sigma [dict get $table $key]] mean sigma
            puts [format "%s mean = %.3f sigma = %.3f" $key $mean $sigma]
        }
        puts "wrote $output"
    } message]} {
        puts stderr "offset_stats: $message"
        exit 1
    }
}
