#!/usr/bin/env tclsh
# Efficiency sweep into the datasheet

set root [file normalize [file join [file dirname [info script]] ..]]
set record [file join $root doc sweep_eff.md]
set datasheet [file join $root doc datasheet.md]
set begin "<!-- efficiency sweep: filled from the efficiency sweep record -->"
set end "<!-- end of efficiency sweep -->"
source [file join $root scripts docpart.tcl]

# Read a whole file
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Take one section of the record, without its heading
proc section {text heading} {
    set start [string first "\n## $heading\n" $text]
    if {$start < 0} {
        error "the sweep record has no section \"$heading\""
    }
    set body [string range $text [expr {$start + [string length "\n## $heading\n"]}] end]
    set next [string first "\n## " $body]
    if {$next >= 0} {
        set body [string range $body 0 $next]
    }
    return [string trim $body]
}

if {[catch {
    set text [slurp $record]
    if {![regexp {written by `make sweep-eff` \(scripts/sweep_eff.tcl\) on ([^.]+)\.} $text -> run]} {
        error "the sweep record does not name its run"
    }
    set model [section $text "Model, typ corner"]
    set checks [section $text "Transistor checks, typical corner"]
    set block "Efficiency in percent from the averaged model at the typical corner, for a 1 MHz sine envelope of 0.5 V amplitude about the mean in the first column. It comes from `make sweep-eff` on $run, and doc/sweep_eff.md gives the slow and fast corners of the same run.\n\n$model\n\nThree points of the grid were run on transistors at the typical corner, beside the model.\n\n$checks"
    write_between $datasheet $begin $end [split $block \n]
    puts "wrote the efficiency sweep of $run into $datasheet"
} message]} {
    puts stderr "datasheet_sweep: $message"
    exit 1
}
