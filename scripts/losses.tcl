#!/usr/bin/env tclsh
# Loss table from envelope runs

set usage "usage: losses.tcl RUN DOC LOG ..."
set begin_marker "<!-- losses begin -->"
set end_marker "<!-- losses end -->"
set corners {typ slow fast}
set balance_limit 2.0
set project_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $project_root scripts docpart.tcl]

# Rows of the table, in order, with the figure behind each
set rows {
    loss_inductor_mw        "Inductor resistance"
    loss_conduction_mw      "Switch conduction"
    loss_gate_mw            "Gate drive"
    loss_diode_mw           "Body diode"
    loss_opamp_quiescent_mw "Op-amp quiescent"
    loss_opamp_ripple_mw    "Op-amp ripple current"
    loss_bias_mw            "Bias"
    loss_rest_mw            "Rest"
    stored_mw               "Energy gained by the inductor"
    loss_sum_mw             "Sum"
    loss_total_mw           "Supply less load"
    loss_balance_pct        "Sum against supply less load (%)"
}

# Find the corner that a log's path names
proc log_corner {path} {
    global corners
    set found {}
    foreach word [regexp -all -inline {[[:alnum:]]+} $path] {
        if {$word in $corners && $word ni $found} {
            lappend found $word
        }
    }
    if {[llength $found] != 1} {
        error "$path names [expr {[llength $found] ? "the corners [join $found {, }]" : "no corner"}], expected one of [join $corners {, }]"
    }
    return [lindex $found 0]
}

# Read the loss figures of one log
proc log_figures {path} {
    global rows
    if {![file readable $path]} {
        error "no log $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z_]+)\s*=\s*(\S*)} $line -> key value] || ![dict exists $rows $key]} {
            continue
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "$path: $key reads '$value', not a number"
        }
        dict set figures $key $value
    }
    foreach key [dict keys $rows] {
        if {![dict exists $figures $key]} {
            error "$path holds no $key"
        }
    }
    return $figures
}

# Name a file relative to the project's root where it lies inside it
proc shown {path} {
    global project_root
    set full [file normalize $path]
    if {[string first $project_root/ $full] == 0} {
        return [string range $full [string length $project_root/] end]
    }
    return $path
}

proc main {run doc logs} {
    global corners rows balance_limit begin_marker end_marker

    # Read one log for each corner
    set table [dict create]
    set sources [dict create]
    foreach path $logs {
        set corner [log_corner $path]
        if {[dict exists $table $corner]} {
            error "two logs for $corner: [dict get $sources $corner] and $path"
        }
        puts "reading $corner from $path"
        dict set table $corner [log_figures $path]
        dict set sources $corner [shown $path]
    }
    foreach corner $corners {
        if {![dict exists $table $corner]} {
            error "no log for $corner"
        }
    }

    # Check that the losses account for the supply less the load
    foreach corner $corners {
        set balance [dict get $table $corner loss_balance_pct]
        set sum [dict get $table $corner loss_sum_mw]
        set total [dict get $table $corner loss_total_mw]
        set own [expr {100.0 * ($sum - $total) / $total}]
        if {abs($own - $balance) > 0.01 + 0.001 * abs($own)} {
            error "at $corner the balance reads $balance% but the sum and total give [format %.2f $own]%"
        }
        if {abs($balance) > $balance_limit} {
            error "at $corner the losses sum to [format %.2f $sum] mW against [format %.2f $total] mW of supply less load ([format %.2f $balance]%), outside $balance_limit%"
        }
        puts "$corner balance [format %.2f $balance]%"
    }

    # Compose the table
    set part [list "" "Figures from $run, written by scripts/losses.tcl from [join [dict values $sources] {, }]." ""]
    lappend part "| Loss (mW) | [join $corners { | }] |"
    lappend part "|---|[string repeat ---| [llength $corners]]"
    dict for {key label} $rows {
        set cells {}
        foreach corner $corners {
            lappend cells [format %.2f [dict get $table $corner $key]]
        }
        lappend part "| $label | [join $cells { | }] |"
    }
    lappend part ""
    write_between $doc $begin_marker $end_marker $part
    puts "wrote the loss table of $doc"
}

if {[info script] eq $::argv0} {
    if {[llength $argv] < 3} {
        puts stderr $usage
        exit 2
    }
    set logs [lassign $argv run doc]
    if {[string trim $run] eq ""} {
        puts stderr "error: the run that made the figures must be named"
        exit 2
    }
    if {[catch {main $run $doc $logs} message]} {
        puts stderr "error: $message"
        exit 1
    }
}
