#!/usr/bin/env tclsh
# Merge the fingers of an extracted netlist

# Magic writes every finger of a drawn transistor as a device of its own, which
# makes a simulation of the op-amp ten times slower. Fingers with the same
# gate, bulk, model, length and width and the same pair of diffusion nets
# become one device with their total width, ng set to their count and their
# junction areas and perimeters added, so the device's mismatch is drawn for
# its whole area as in the schematic. Every capacitor and resistor is kept.

# Each merged device takes the name of the schematic device with the same
# diffusion, gate and bulk nets, model and length, so that a bench finds its
# device quantities by the schematic's path. A device with no schematic device
# (a dummy) or with more than one keeps its Xf name, and the output says so.

# Read one transistor line, or return {} for any other line
proc transistor {line} {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] < 6 || ![string match {[Xx]*} [lindex $words 0]]} {
        return {}
    }
    lassign $words name drain gate source bulk model
    if {![string match sg13_*mos $model]} {
        return {}
    }
    set values [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([a-z_]+)=(\S+)$} $word -> key value]} {
            error "unreadable parameter '$word' in: $line"
        }
        dict set values $key $value
    }
    foreach key {ad pd as ps w l} {
        if {![dict exists $values $key]} {
            error "no $key in: $line"
        }
    }
    return [list $drain $gate $source $bulk $model $values]
}

# Convert a SPICE number with a scale suffix
proc number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumkg])?$} $text -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        error "unreadable number '$text'"
    }
    if {$suffix eq {}} {
        return $mantissa
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Read the transistors of one subcircuit of a schematic netlist as name and match key
proc schematic_devices {text cell} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set found 0
    set devices {}
    set names {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq {.subckt}} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr found $inside
            continue
        }
        if {$first eq {.ends}} {
            set inside 0
            continue
        }
        if {!$inside || [llength $words] < 6 || ![string match x* $first]} {
            continue
        }
        lassign $words name drain gate source bulk model
        if {![string match sg13_*mos $model]} {
            continue
        }
        set length {}
        foreach word [lrange $words 6 end] {
            regexp {^l=(\S+)$} $word -> length
        }
        if {$length eq {}} {
            error "no l in the schematic line: $line"
        }
        if {[string tolower $name] in $names} {
            error "schematic device $name appears twice"
        }
        lappend names [string tolower $name]
        lappend devices $name [match_key $drain $gate $source $bulk $model [number $length]] $drain
    }
    if {$found == 0} {
        error "no subcircuit $cell in the schematic netlist"
    }
    return $devices
}

# Build the key that pairs a merged device with its schematic device
proc match_key {drain gate source bulk model length} {
    set diffusions [lsort [list $drain $source]]
    return [list {*}$diffusions $gate $bulk $model [format %.6g $length]]
}

# Merge the fingers of one netlist text and name each merged device after its schematic device
proc merge {text schematic notes_var} {
    upvar 1 $notes_var notes
    set notes {}
    set kept {}
    set groups [dict create]
    set order {}
    foreach line [split $text \n] {
        if {[string match {+*} $line]} {
            error "continuation lines are not read: $line"
        }
        set device [transistor $line]
        if {$device eq {}} {
            lappend kept $line
            continue
        }
        lassign $device drain gate source bulk model values
        foreach key {ad pd as ps w l} {
            set $key [number [dict get $values $key]]
        }

        # Order the diffusions by name, so that flipped fingers meet
        if {[string compare $drain $source] > 0} {
            lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
        }
        set key [list $drain $gate $source $bulk $model $l $w]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [list 0 0 0 0 0]
        }
        lassign [dict get $groups $key] count ad_sum pd_sum as_sum ps_sum
        dict set groups $key [list [incr count] [expr {$ad_sum + $ad}] [expr {$pd_sum + $pd}] \
            [expr {$as_sum + $as}] [expr {$ps_sum + $ps}]]
    }

    # Put the merged devices before the end of the subcircuit
    set end [lsearch -regexp $kept {^\.ends}]
    if {$end < 0} {
        error "no .ends line"
    }
    set header [lsearch -inline -regexp $kept {^\.subckt\s}]
    if {$header eq {}} {
        error "no .subckt line"
    }
    set cell [lindex [regexp -all -inline {\S+} $header] 1]

    # Pair the merged devices with the schematic devices
    set schematic_names [schematic_devices $schematic $cell]
    if {[llength $order] > 0 && [llength $schematic_names] == 0} {
        error "no transistors in the schematic of $cell"
    }
    set candidates [dict create]
    set users [dict create]
    foreach {name match drain} $schematic_names {
        dict set users $name {}
    }
    set index 0
    foreach key $order {
        lassign $key drain gate source bulk model l w
        set match [match_key $drain $gate $source $bulk $model $l]
        dict set candidates $index {}
        foreach {name schematic_match schematic_drain} $schematic_names {
            if {$schematic_match eq $match} {
                dict lappend candidates $index $name
                dict lappend users $name Xf$index
            }
        }
        incr index
    }

    # Refuse a schematic name that another line of the netlist already uses
    set taken {}
    foreach line $kept {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first ne {} && ![string match {[*.]*} $first]} {
            lappend taken $first
        }
    }
    for {set index 0} {$index < [llength $order]} {incr index} {
        lappend taken xf$index
    }

    # Name each merged device after its only schematic device
    set names {}
    set named 0
    set dummies {}
    dict for {index found} $candidates {
        set name Xf$index
        if {[llength $found] == 0} {
            lappend dummies $name
        } elseif {[llength $found] > 1} {
            lappend notes "Xf$index matches schematic devices [join $found {, }], so it keeps its name"
        } else {
            set only [lindex $found 0]
            set sharing [dict get $users $only]
            if {[llength $sharing] > 1} {
                lappend notes "$only matches merged devices [join $sharing {, }], so they keep their names"
            } elseif {[string tolower $only] in $taken} {
                lappend notes "$only is already a name in the netlist, so Xf$index keeps its name"
            } else {
                set name $only
                incr named
            }
        }
        lappend names $name
    }
    dict for {name sharing} $users {
        if {[llength $sharing] == 0} {
            lappend notes "$name matches no merged device"
        }
    }
    set note "named $named of [llength $order] merged devices of $cell after the schematic"
    if {[llength $dummies] > 0} {
        append note ", no schematic device for [join $dummies {, }]"
    }
    set notes [linsert $notes 0 $note]

    set drains [dict create]
    foreach {name match drain} $schematic_names {
        dict set drains $name $drain
    }
    set devices {}
    foreach key $order name $names {
        lassign $key drain gate source bulk model l w
        lassign [dict get $groups $key] count ad pd as ps

        # Turn a named device to the schematic's drain, so that its current keeps the schematic's sign
        if {[dict exists $drains $name] && [dict get $drains $name] ne $drain} {
            lassign [list $source $drain $as $ad $ps $pd] drain source ad as pd ps
        }
        lappend devices [format "%s %s %s %s %s %s w=%.6g l=%.6g ng=%d ad=%.6g pd=%.6g as=%.6g ps=%.6g pre_layout=0" \
            $name $drain $gate $source $bulk $model [expr {$w * $count}] $l $count $ad $pd $as $ps]
    }

    # Stop on any name given twice
    set seen {}
    foreach line [concat $kept $devices] {
        set first [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$first eq {} || [string match {[*.]*} $first]} {
            continue
        }
        if {$first in $seen} {
            error "device name $first given twice"
        }
        lappend seen $first
    }
    return [join [concat [lrange $kept 0 [expr {$end - 1}]] $devices [lrange $kept $end end]] \n]
}

if {[info script] eq $::argv0} {
    lassign $argv input schematic_file output
    if {$output eq {}} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED SCHEMATIC MERGED"
        exit 2
    }
    if {[catch {
        set handle [open $input]
        set text [read $handle]
        close $handle
        set handle [open $schematic_file]
        set schematic [read $handle]
        close $handle
        set merged [merge $text $schematic notes]
        set handle [open $output w]
        puts -nonewline $handle $merged
        close $handle
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    foreach note $notes {
        puts $note
    }
    puts "merged the fingers of $input into $output"
}
