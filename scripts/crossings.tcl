#!/usr/bin/env tclsh
# Block bench figures over corners and crossings

source [file join [file dirname [info script]] docpart.tcl]

lassign $argv runs output corners benches sampled seeds
if {$benches eq {}} {
    puts stderr "usage: crossings.tcl RUNS OUTPUT CORNERS BENCHES ?SAMPLED SEEDS?"
    exit 2
}

# Check the benches that run mismatch samples and their seeds
foreach bench $sampled {
    if {$bench ni $benches} {
        puts stderr "the sampled bench $bench is not among the benches"
        exit 2
    }
}
if {$sampled ne {} && $seeds eq {}} {
    puts stderr "the sampled benches $sampled have no seeds"
    exit 2
}
foreach seed $seeds {
    if {![string is digit -strict $seed]} {
        puts stderr "seed '$seed' is not a number"
        exit 2
    }
}

# Limits and design targets that the benches answer
# Each entry is bench, figure, low bound, high bound (empty for none) and the source of the bound.
# The comparator's thresholds are held to 45 to 75 mV, 25 percent about the planned 60 mV.
set limits {
    loop phase_margin_deg 55 {} "the margin that the class-AB point keeps, above the specification's 50"
    noise noise_nv {} 25 "the specification's input noise at 1 MHz"
    trim_range trim_low_mv 20 {} "the specification's trim range"
    trim_range trim_high_mv 20 {} "the specification's trim range"
    trim_dac_steps trim_fs_low_mv {} -20 "the specification's trim range"
    trim_dac_steps trim_fs_high_mv 20 {} "the specification's trim range"
    opamp_square ripple_rms_mv {} 35 "the ripple target at tracking bias"
    opamp_square pair_share_min_pct 5 {} "the no-slewing target"
    opamp_cal read_gain_mv_per_mv 30 {} "the calibration read gain target"
    comparator_thresholds threshold_high_mv 45 75 "the hysteresis target of about 60 mV"
    comparator_thresholds threshold_low_mv -75 -45 "the hysteresis target of about 60 mV"
    level_up_delay delay_rise_ns {} 20 "the level shifter delay target"
    level_up_delay delay_fall_ns {} 20 "the level shifter delay target"
    level_up_delay delay_outb_ns {} 20 "the level shifter delay target"
    power_loaded gate_edge_gp_ns {} 0.5 "the gate edge target"
    power_loaded gate_edge_gn_ns {} 0.5 "the gate edge target"
    power_loaded diode_ns {} 0.5 "the body-diode conduction target on a falling edge"
    power_switching gate_edge_gp_ns {} 0.5 "the gate edge target"
    power_switching gate_edge_gn_ns {} 0.5 "the gate edge target"
    damper_on r_on_min_ohm 300 {} "the damper's on resistance target"
    damper_on r_on_max_ohm {} 700 "the damper's on resistance target"
    envelope efficiency_pct 55 {} "the specification's efficiency"
    envelope tracking_mv {} 50 "the specification's tracking error"
    envelope cal_cycles {} 64 "the specification's calibration time"
    envelope gate_excess_v {} 0.4 "the gate stress row"
    stop gate_excess_v {} 0.4 "the stop gate stress row"
    envelope offset_tracking_mv {} 1.5 "the specification's offset after calibration, while tracking under load"
    offset offset_mv {} 1.5 "the specification's offset after calibration"
    offset offset_tracking_mv {} 1.5 "the specification's offset after calibration"
    offset offset_quiescent_mv {} 1.5 "the specification's offset after calibration"
    offset offset_retrack_mv {} 1.5 "the specification's offset after calibration"
}

# Read one run's figures with the case each belongs to, or an error
# A run counts only when ngspice reached the end of its control section with no error.
proc figures {log} {
    if {![file exists $log]} {
        return [list error "not run"]
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found {}
    set case {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^case (.*)$} $line -> label]} {
            set case $label
        } elseif {[regexp {^([a-z_0-9]+) = (\S+)$} $line -> key value]} {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                return [list error "$key printed as $value"]
            }
            lappend found $key $value $case
        }
    }
    if {[regexp -nocase -line {^\s*(error[^\n]*)$} $text -> reason]} {
        return [list error [string trim $reason]]
    }
    if {[regexp -line {Timestep too small[^\n]*} $text reason]} {
        return [list error [string trim $reason]]
    }
    if {[regexp -nocase -line {simulation\(s\) aborted} $text]} {
        return [list error "simulation aborted"]
    }
    if {![string match "*Simulation executed from .control section*" $text]} {
        return [list error "stopped before the end of its control section"]
    }
    if {$found eq {}} {
        return [list error "no figures"]
    }
    return [list ok $found]
}

# List the runs of one bench at one corner, each as its label and folder
# A bench without mismatch samples has one run with no label.
proc bench_runs {bench corner} {
    global sampled seeds
    if {$bench ni $sampled} {
        return [list {} ${bench}_$corner]
    }
    set result [list nominal ${bench}_$corner]
    foreach seed $seeds {
        lappend result "sample $seed" ${bench}_${corner}_seed$seed
    }
    return $result
}

# Name the case of a figure within its run
proc case_label {run case} {
    if {$run eq {}} {return $case}
    if {$case eq {}} {return $run}
    return "$run, $case"
}

# Format a value with four significant digits
proc show {value} {
    return [format %.4g $value]
}

# Tell whether a value lies within its bounds
proc within {value low high} {
    if {$low ne {} && $value < $low} {return 0}
    if {$high ne {} && $value > $high} {return 0}
    return 1
}

# Word the bounds of a limit
proc bounds {low high} {
    if {$low ne {} && $high ne {}} {return "$low to $high"}
    if {$low ne {}} {return "at least $low"}
    return "at most $high"
}

# Read the transistor corner, supply, temperature and passive corner of one corner file
proc corner {name} {
    set path [file join [file dirname [info script]] .. benches corners $name.spice]
    set handle [open $path]
    set text [read $handle]
    close $handle
    set result {}
    foreach pattern {{cornerMOShv.lib mos_([a-z]+)} {vdd=([0-9.]+)} {\.temp (\S+)} {cornerRES.lib res_([a-z]+)}} {
        if {[regexp $pattern $text -> value]} {
            lappend result $value
        } else {
            lappend result "?"
        }
    }
    return $result
}

# Collect every run
set misses {}
set data [dict create]
foreach bench $benches {
    puts "collecting $bench"
    foreach corner $corners {
        set passed {}
        set failed {}
        set merged {}
        foreach {label folder} [bench_runs $bench $corner] {
            lassign [figures [file join $runs $folder run.log]] status found
            if {$status ne "ok"} {
                lappend failed $label $found
                if {$label eq {}} {
                    puts "  $bench at $corner failed: $found"
                    lappend misses "At $corner the $bench bench failed ($found), so none of its figures count."
                } else {
                    puts "  $bench at $corner failed in $label: $found"
                    lappend misses "At $corner the $bench bench failed in $label ($found), so none of that run's figures count."
                }
                continue
            }
            lappend passed $label $found
            foreach {key value case} $found {
                lappend merged $key $value [case_label $label $case]
            }
        }
        dict set data $bench $corner failed $failed
        if {$passed eq {}} {
            set reason "not run"
            foreach {label found} $failed {
                if {$found ne "not run"} {
                    set reason $found
                    break
                }
            }
            dict set data $bench $corner error $reason
            continue
        }
        dict set data $bench $corner runs $passed
        dict set data $bench $corner figures $merged
    }
}

# Write the tables
set record {}
lappend record "# Block benches over corners and crossings"
lappend record ""
lappend record "This record is generated by `make crossings`, which runs every block bench and the loop, noise, stop, envelope and offset benches at the three sign-off corners and at five crossings, the offset bench with 8 mismatch samples beside its nominal run, and then writes the tables with scripts/crossings.tcl. The block benches and the stop bench simulate the schematics. The loop, noise, envelope and offset benches simulate the extracted op-amp and trim DAC, with their fingers merged, whenever `make opamp-pex` has written them after the last change to their schematics or layout script, and the schematics otherwise. The findings at the end are not generated, and are kept when the tables are generated again."
lappend record ""
lappend record "| Corner | Transistors | Supply (V) | Temperature (C) | Passives |"
lappend record "|---|---|---|---|---|"
foreach corner $corners {
    lappend record "| $corner | [join [corner $corner] { | }] |"
}
lappend record ""
lappend record "A figure that a bench prints once for each of several cases is given as its smallest and largest value. A run that failed or stopped early shows as failed, and a figure that a run did not print shows as missing. Both count as misses."
if {$sampled ne {}} {
    lappend record ""
    lappend record "Every mismatch sample of a bench, and its nominal run, counts as a case of that bench at its corner. A sample run that failed, was not run or left out a figure is a miss of its own, and the figures of the other runs are still shown, followed by the number of runs that gave them."
}
foreach bench $benches {
    set rows {}
    foreach corner $corners {
        if {[dict exists $data $bench $corner figures]} {
            foreach {key value case} [dict get $data $bench $corner figures] {
                if {$key ni $rows} {lappend rows $key}
            }
        }
    }
    lappend record ""
    lappend record "## $bench"
    lappend record ""
    lappend record "| Figure | [join $corners { | }] |"
    lappend record "|---[string repeat {|---} [llength $corners]]|"
    foreach key $rows {
        set cells {}
        foreach corner $corners {
            if {[dict exists $data $bench $corner error]} {
                if {[dict get $data $bench $corner error] eq "not run"} {
                    lappend cells "not run"
                } else {
                    lappend cells "failed"
                }
                continue
            }
            set values {}
            foreach {name value case} [dict get $data $bench $corner figures] {
                if {$name eq $key} {lappend values $value}
            }
            if {$values eq {}} {
                lappend cells "missing"
                lappend misses "At $corner the $bench bench did not print $key."
                continue
            }

            # Count the runs that printed the figure
            set printed 0
            foreach {label found} [dict get $data $bench $corner runs] {
                set names {}
                foreach {name value case} $found {
                    lappend names $name
                }
                if {$key in $names} {
                    incr printed
                } else {
                    lappend misses "At $corner the $bench bench did not print $key in $label."
                }
            }
            if {[llength $values] == 1} {
                set cell [show [lindex $values 0]]
            } else {
                set sorted [lsort -real $values]
                set cell "[show [lindex $sorted 0]] to [show [lindex $sorted end]]"
            }
            set total [expr {[llength [bench_runs $bench $corner]] / 2}]
            if {$printed < $total} {
                append cell " ($printed of $total runs)"
            }
            lappend cells $cell
        }
        lappend record "| $key | [join $cells { | }] |"
    }
    foreach corner $corners {
        set failed [dict get $data $bench $corner failed]
        if {$bench ni $sampled} {
            if {$failed ne {}} {
                lappend record ""
                lappend record "At $corner the run failed: [lindex $failed 1]."
            }
            continue
        }
        set named {}
        foreach {label reason} $failed {
            lappend named "$label ($reason)"
        }
        if {[llength $named] == 1} {
            lappend record ""
            lappend record "At $corner this run failed: [lindex $named 0]."
        } elseif {$named ne {}} {
            lappend record ""
            lappend record "At $corner these runs failed: [join $named {, }]."
        }
    }
}

# Hold each figure to its limit or target
foreach {bench key low high source} $limits {
    if {$bench ni $benches} continue
    foreach corner $corners {
        if {![dict exists $data $bench $corner figures]} continue
        set count 0
        set outside 0
        set worst {}
        set worst_case {}
        foreach {name value case} [dict get $data $bench $corner figures] {
            if {$name ne $key} continue
            incr count
            if {[within $value $low $high]} continue
            incr outside
            set distance [expr {$low ne {} && $value < $low ? $low - $value : $value - $high}]
            if {$worst eq {} || $distance > $worst_distance} {
                set worst $value
                set worst_distance $distance
                set worst_case $case
            }
        }
        if {$count == 0} {
            if {"At $corner the $bench bench did not print $key." ni $misses} {
                lappend misses "At $corner the $bench bench did not print $key."
            }
        } elseif {$outside > 0} {
            set where [expr {$worst_case ne {} ? " ($worst_case)" : ""}]
            if {$count > 1} {
                set sentence "At $corner $key of the $bench bench misses $source in $outside of $count cases, worst [show $worst]$where"
            } else {
                set sentence "At $corner $key of the $bench bench is [show $worst]$where, which misses $source"
            }
            lappend misses "$sentence, against [bounds $low $high]."
        }
    }
}

# List the misses
lappend record ""
lappend record "## Misses"
lappend record ""
lappend record "Every figure below is held to its bound at each corner and crossing, in every run of its bench and in each case that the bench prints. The list after the table is generated with the tables."
lappend record ""
lappend record "| Bench | Figure | Bound | From |"
lappend record "|---|---|---|---|"
foreach {bench key low high source} $limits {
    if {$bench in $benches} {
        lappend record "| $bench | $key | [bounds $low $high] | $source |"
    }
}
lappend record ""
if {$misses eq {}} {
    lappend record "No figure misses."
} else {
    foreach miss $misses {
        lappend record "- $miss"
    }
}
write_keeping_findings $output "[join $record \n]\n"
puts "wrote $output, [llength $misses] misses"
