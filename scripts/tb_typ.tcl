#!/usr/bin/env tclsh
# Envelope bench messages at typ

set figures {efficiency_pct tracking_mv switcher_share_pct switching_mhz cal_cycles trim_code}

set command [lassign $argv cells]
if {$cells eq {} || $command eq {}} {
    puts stderr "usage: tb_typ.tcl CELLS COMMAND ..."
    exit 2
}

# Follow the bench's output line by line
# The sim recipe names each cell that it takes from its extraction, before its "running" line.
set extracted {}
set printed 0
set pipe [open |[list {*}$command 2>@1] r]
while {[gets $pipe line] >= 0} {
    if {[regexp {^extracted (.*)$} $line -> cell]} {
        lappend extracted $cell
    } elseif {[string match "running *" $line]} {
        puts $line
        foreach cell $cells {
            if {$cell in $extracted} {
                puts "$cell from its extracted layout, build/merged/$cell.spice"
            } else {
                puts "$cell from its schematic"
            }
        }
    } elseif {[regexp {^([a-z_0-9]+) *= *(.*)$} $line -> name value] && $name in $figures} {
        puts $line
        if {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]} {
            set printed 1
        }
    } elseif {![regexp {^[a-z_0-9]+ *= *[-+0-9.eE]+} $line]} {
        puts $line
    }
    flush stdout
}

# Fail on the bench's own failure or on no figure
if {[catch {close $pipe} message]} {
    puts stderr "tb-typ: the envelope bench failed: [lindex [split $message \n] end]"
    exit 1
}
if {!$printed} {
    puts stderr "tb-typ: the envelope bench printed none of [join $figures {, }]"
    exit 1
}
