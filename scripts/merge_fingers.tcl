#!/usr/bin/env tclsh
# Merge the fingers of an extracted netlist

# Magic writes every finger of a drawn transistor as a device of its own, which
# makes a simulation of the op-amp ten times slower. Fingers with the same
# gate, bulk, model, length and width and the same pair of diffusion nets
# become one device with their total width, ng set to their count and their
# junction areas and perimeters added, so the device's mismatch is drawn for
# its whole area as in the schematic. Every capacitor and resistor is kept.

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

# Merge the fingers of one netlist text
proc merge {text} {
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
    set devices {}
    set index 0
    foreach key $order {
        lassign $key drain gate source bulk model l w
        lassign [dict get $groups $key] count ad pd as ps
        lappend devices [format "Xf%d %s %s %s %s %s w=%.6g l=%.6g ng=%d ad=%.6g pd=%.6g as=%.6g ps=%.6g pre_layout=0" \
            $index $drain $gate $source $bulk $model [expr {$w * $count}] $l $count $ad $pd $as $ps]
        incr index
    }
    return [join [concat [lrange $kept 0 [expr {$end - 1}]] $devices [lrange $kept $end end]] \n]
}

if {[info script] eq $::argv0} {
    lassign $argv input output
    if {$output eq {}} {
        puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED"
        exit 2
    }
    if {[catch {
        set handle [open $input]
        set text [read $handle]
        close $handle
        set merged [merge $text]
        set handle [open $output w]
        puts -nonewline $handle $merged
        close $handle
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    puts "merged the fingers of $input into $output"
}
