# Merged fingers on known netlists

source [file join $root scripts merge_fingers.tcl]

# Read one merged device's parameters by its nets and model
proc merged_device {text nets model} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 1 4] eq $nets && [lindex $words 5] eq $model} {
            set values [dict create name [lindex $words 0]]
            foreach word [lrange $words 6 end] {
                regexp {^([a-z_]+)=(\S+)$} $word -> key value
                dict set values $key $value
            }
            return $values
        }
    }
    return {}
}

# List the names of the merged transistors
proc transistor_names {text} {
    set names {}
    foreach line [split $text \n] {
        if {[string match {* sg13_hv_*mos *} $line]} {
            lappend names [lindex [regexp -all -inline {\S+} $line] 0]
        }
    }
    return $names
}

# Compare the merged names with the expected ones
proc check_names {name text want} {
    global passed failed
    set got [lsort [transistor_names $text]]
    if {$got eq [lsort $want]} {
        puts "pass $name: names $got"
        incr passed
    } else {
        puts "FAIL $name: names $got, expected [lsort $want]"
        incr failed
    }
}

# Expect a note that contains every given word
proc check_note {name notes words} {
    global passed failed
    foreach note $notes {
        set found 1
        foreach word $words {
            if {[string first $word $note] < 0} {
                set found 0
            }
        }
        if {$found} {
            puts "pass $name: note '$note'"
            incr passed
            return
        }
    }
    puts "FAIL $name: no note with $words in: [join $notes { / }]"
    incr failed
}

# Read one case file
proc read_case {file} {
    global root
    set handle [open [file join $root tests cases $file]]
    set text [read $handle]
    close $handle
    return $text
}

puts "merged fingers of a known netlist"
set text [read_case fingers.spice]
set schematic [read_case fingers_schematic.spice]
set merged [merge $text $schematic notes]
set device [merged_device $merged {s g d b} sg13_hv_nmos]
check fingers nmos_width_um [expr {[dict get $device w] * 1e6}] 60.0 1e-6
check fingers nmos_fingers [dict get $device ng] 3 0
check fingers nmos_drain_area_pf [expr {[dict get $device ad] * 1e12}] 11.0 1e-6
check fingers nmos_source_area_pf [expr {[dict get $device as] * 1e12}] 9.0 1e-6
check fingers nmos_drain_perimeter_um [expr {[dict get $device pd] * 1e6}] 14.0 1e-6
check fingers nmos_source_perimeter_um [expr {[dict get $device ps] * 1e6}] 12.0 1e-6
set device [merged_device $merged {d g s b} sg13_hv_pmos]
check fingers pmos_fingers [dict get $device ng] 1 0
check fingers capacitors_kept [regexp -all -line {^(X4|C0) } $merged] 2 0
check fingers ends_last [string match {*.ends pair} [string trim $merged]] 1 0

puts "merged names of a known netlist"
check_names fingers_names $merged {XM1 XM2 Xf2}
check fingers_names nmos_source_first_is_xm1 [expr {[dict get [merged_device $merged {s g d b} sg13_hv_nmos] name] eq {XM1}}] 1 0
check fingers_names pmos_is_xm2 [expr {[dict get [merged_device $merged {d g s b} sg13_hv_pmos] name] eq {XM2}}] 1 0
check_note fingers_names $notes {{named 2 of 3} Xf2}

puts "merged names with two schematic devices on one merged device"
foreach {order extra} {after {XM2 d g s b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XM3 s g d b sg13_hv_pmos w=5u l=0.5u ng=1 m=1} before {XM3 s g d b sg13_hv_pmos w=5u l=0.5u ng=1 m=1
XM2 d g s b sg13_hv_pmos w=10u l=0.5u ng=1 m=1}} {
    set twice [string map [list {XM2 d g s b sg13_hv_pmos w=10u l=0.5u ng=1 m=1} $extra] $schematic]
    set merged [merge $text $twice notes]
    check_names fingers_duplicate_$order $merged {XM1 Xf1 Xf2}
    check_note fingers_duplicate_$order $notes {Xf1 XM2 XM3}
}

puts "merged names with one schematic device on two merged devices"
set split [string map {{X5 b} {X6 d g s b sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=5u l=0.5u pre_layout=0
X5 b}} $text]
set merged [merge $split $schematic notes]
check_names fingers_split $merged {XM1 Xf1 Xf2 Xf3}
check_note fingers_split $notes {XM2 Xf1 Xf2}

puts "merged names with a schematic device that matches nothing"
set merged [merge $text [string map {{sg13_hv_pmos w=10u l=0.5u} {sg13_hv_pmos w=10u l=1u}} $schematic] notes]
check_names fingers_unmatched $merged {XM1 Xf1 Xf2}
check_note fingers_unmatched $notes {XM2 {no merged device}}

puts "merged names with a schematic name that the netlist already uses"
foreach taken {X4 Xf2} {
    set merged [merge $text [string map [list XM2 $taken] $schematic] notes]
    check_names fingers_taken_$taken $merged {XM1 Xf1 Xf2}
    check_note fingers_taken_$taken $notes [list $taken Xf1]
}

puts "merged fingers of garbled netlists"
check_error fingers "a garbled parameter" {merge [string map {ad=1p ad=1q} $text] $schematic notes}
check_error fingers "a missing area" {merge [string map {{ad=5p } {}} $text] $schematic notes}
check_error fingers "a missing end" {merge [string map {{.ends pair} {}} $text] $schematic notes}
check_error fingers "an empty schematic" {merge $text {} notes}
check_error fingers "a schematic of another cell" {merge $text [string map {{.subckt pair} {.subckt other}} $schematic] notes}
check_error fingers "a schematic without transistors" {merge $text [regsub -all -line {^XM.*$} $schematic {}] notes}
check_error fingers "a schematic length missing" {merge $text [string map {{ l=0.5u ng=3} { ng=3}} $schematic] notes}
check_error fingers "a schematic name given twice" {merge $text [string map {XM2 XM1} $schematic] notes}

puts "merged fingers from the command line"
set folder [file join $root build tests fingers]
file delete -force $folder
file mkdir $folder
set script [file join $root scripts merge_fingers.tcl]
set output [file join $folder pair.spice]
set status [catch {exec tclsh $script [file join $root tests cases fingers.spice] \
    [file join $root tests cases fingers_schematic.spice] $output} printed]
check fingers_command exit_status $status 0 0
check fingers_command named_line [string match "*named 2 of 3 merged devices of pair*" $printed] 1 0
check fingers_command written [file exists $output] 1 0
set output [file join $folder missing.spice]
set status [catch {exec tclsh $script [file join $root tests cases fingers.spice] \
    [file join $folder no_such_schematic.spice] $output} printed]
check fingers_missing_schematic exit_status $status 1 0
check fingers_missing_schematic nothing_written [file exists $output] 0 0
