#!/usr/bin/env tclsh
# Efficiency sweep on the averaged model

source [file join [file dirname [info script]] model.tcl]

set build [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build"}]]
set corners {typ slow fast}
set loads {10 15 20 25 30}
set means {1.2 1.3 1.4 1.5 1.6 1.7}
set checks {{10 1.2} {20 1.5} {30 1.7}}
set sweep_dir [file join $build sweep]
set record [file join $root doc sweep_eff.md]
set status_polls 1000

# Name the tree that the sweep ran on
proc tree_name {} {
    global root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "a tree outside git"
    }
    set dirty [expr {[catch {exec git -C $root diff --quiet HEAD -- cells spice benches model scripts rtl}] ? " with uncommitted changes" : ""}]
    return "commit $commit$dirty"
}

# Start the transistor checks at typ, each in its own folder
proc start_checks {} {
    global checks
    setup_corner typ $::build [file join $::build sweep transistors]
    set folders {}
    foreach check $checks {
        lassign $check load mean
        set name "transistors_${load}ohm_${mean}v"
        set folder [file join [setting SIGNOFF_DIR] $name]
        run_folder $folder
        write_deck $folder benches/envelope.sp [list rload $load] 1 [list "sin(1.5 0.5 " "sin($mean 0.5 "]
        file delete [file join $folder status]
        exec sh -c {cd "$1" && { ngspice -b deck.sp > run.log 2>&1; echo $? > status; }} sh $folder &
        puts "started transistor check $load ohm, $mean V mean, in $folder"
        lappend folders $folder
    }
    return $folders
}

# Wait for the transistor checks and read their figures
proc finish_checks {folders} {
    global checks status_polls
    set results {}
    foreach check $checks folder $folders {
        lassign $check load mean
        set polls 0
        while {![file exists [file join $folder status]] && $polls < $status_polls} {
            after 5000
            incr polls
        }
        set outcome ok
        set figures {}
        if {![file exists [file join $folder status]]} {
            set outcome "no end"
        } elseif {[string trim [slurp [file join $folder status]]] ne "0"} {
            set outcome "ngspice failed"
        } else {
            set figures [figures_of [slurp [file join $folder run.log]]]
            if {[catch {need $figures {efficiency_pct tracking_mv switching_mhz} $folder}]} {
                set outcome "no figures"
            }
        }
        puts "transistor check $load ohm, $mean V mean: $outcome"
        lappend results [list $load $mean $outcome $figures]
    }
    return $results
}

# Fit one corner and run the model over the grid
proc sweep_corner {corner} {
    global loads means build
    setup_corner $corner $build
    prepare
    fit
    set rows {}
    foreach mean $means {
        foreach load $loads {
            set name "grid_${load}ohm_${mean}v"
            if {[catch {run_model $name [list rload $load vmean $mean]} figures]} {
                puts "model $corner $load ohm $mean V: failed, $figures"
                lappend rows [list $corner $load $mean model failed {}]
            } else {
                puts "model $corner $load ohm $mean V: [format %.2f [lindex $figures 0]] %"
                lappend rows [list $corner $load $mean model ok $figures]
            }
        }
    }
    return $rows
}

# Format a figure, or a dash where there is none
proc figure {values index digits} {
    if {[llength $values] <= $index} {
        return "-"
    }
    return [format %.${digits}f [lindex $values $index]]
}

if {[catch {
    file mkdir $sweep_dir
    set folders [start_checks]
    set rows {}
    foreach corner $corners {
        lappend rows {*}[sweep_corner $corner]
    }
    set checked [finish_checks $folders]

    # write the CSV for the plots
    set csv "corner,rload_ohm,vmean_v,source,efficiency_pct,tracking_mv,switching_mhz,status\n"
    foreach row $rows {
        lassign $row corner load mean source outcome values
        append csv "$corner,$load,$mean,$source,[figure $values 0 3],[figure $values 1 2],[figure $values 2 2],$outcome\n"
    }
    foreach check $checked {
        lassign $check load mean outcome figures
        set values {}
        if {$outcome eq "ok"} {
            set values [need $figures {efficiency_pct tracking_mv switching_mhz} check]
        }
        append csv "typ,$load,$mean,transistors,[figure $values 0 3],[figure $values 1 2],[figure $values 2 2],$outcome\n"
    }
    spit [file join $sweep_dir sweep_eff.csv] $csv

    # write the record
    set failures 0
    set text "# Efficiency sweep\n\n"
    append text "The averaged model was fitted from block runs at each corner and run with a 1 MHz sine envelope of 0.5 V amplitude. "
    append text "The tables give its efficiency in percent, and the last table puts three transistor runs at the typical corner beside it. "
    append text "This record was written by `make sweep-eff` (scripts/sweep_eff.tcl) on [tree_name].\n"
    foreach corner $corners {
        append text "\n## Model, $corner corner\n\n| Mean (V) |"
        foreach load $loads { append text " $load ohm |" }
        append text "\n|---|"
        foreach load $loads { append text "---|" }
        append text "\n"
        foreach mean $means {
            append text "| $mean |"
            foreach load $loads {
                foreach row $rows {
                    lassign $row c l m source outcome values
                    if {$c eq $corner && $l == $load && $m == $mean} {
                        if {$outcome eq "ok"} {
                            append text " [figure $values 0 1] |"
                        } else {
                            append text " $outcome |"
                            incr failures
                        }
                    }
                }
            }
            append text "\n"
        }
    }
    append text "\n## Transistor checks, typical corner\n\n"
    append text "The op-amp and trim DAC are simulated from their extracted layout where it is newer than their schematics, and every other block from its schematic.\n\n"
    append text "| Load (ohm) | Mean (V) | Transistors (%) | Model (%) | Difference (points) | Switching, transistors and model (MHz) | Tracking, transistors and model (mV) |\n|---|---|---|---|---|---|---|\n"
    foreach check $checked {
        lassign $check load mean outcome figures
        set model {}
        foreach row $rows {
            lassign $row c l m source state values
            if {$c eq "typ" && $l == $load && $m == $mean && $state eq "ok"} {
                set model $values
            }
        }
        if {$outcome ne "ok" || $model eq ""} {
            append text "| $load | $mean | $outcome | [figure $model 0 1] | - | - | - |\n"
            incr failures
            continue
        }
        lassign [need $figures {efficiency_pct tracking_mv switching_mhz} check] eff tracking fsw
        set difference [expr {[lindex $model 0] - $eff}]
        append text "| $load | $mean | [format %.1f $eff] | [figure $model 0 1] | [format %+.1f $difference] | [format %.1f $fsw], [figure $model 2 1] | [format %.1f $tracking], [figure $model 1 1] |\n"
    }
    spit $record $text
    puts "wrote $record and [file join $sweep_dir sweep_eff.csv], $failures failures"
    if {$failures} {
        exit 1
    }
} message]} {
    puts stderr "sweep-eff: $message"
    exit 1
}
