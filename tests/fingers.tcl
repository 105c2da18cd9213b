# Merged fingers on known netlists

source [file join $root scripts merge_fingers.tcl]

# Read one merged device's parameters by its nets and model
proc merged_device {text nets model} {
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 1 4] eq $nets && [lindex $words 5] eq $model} {
            set values [dict create]
            foreach word [lrange $words 6 end] {
                regexp {^([a-z_]+)=(\S+)$} $word -> key value
                dict set values $key $value
            }
            return $values
        }
    }
    return {}
}

puts "merged fingers of a known netlist"
set handle [open [file join $root tests cases fingers.spice]]
set text [read $handle]
close $handle
set merged [merge $text]
set device [merged_device $merged {d g s b} sg13_hv_nmos]
check fingers nmos_width_um [expr {[dict get $device w] * 1e6}] 60.0 1e-6
check fingers nmos_fingers [dict get $device ng] 3 0
check fingers nmos_drain_area_pf [expr {[dict get $device ad] * 1e12}] 9.0 1e-6
check fingers nmos_source_area_pf [expr {[dict get $device as] * 1e12}] 11.0 1e-6
check fingers nmos_source_perimeter_um [expr {[dict get $device ps] * 1e6}] 14.0 1e-6
set device [merged_device $merged {d g s b} sg13_hv_pmos]
check fingers pmos_fingers [dict get $device ng] 1 0
check fingers devices [regexp -all -line {^Xf} $merged] 2 0
check fingers capacitors_kept [regexp -all -line {^(X4|C0) } $merged] 2 0
check fingers ends_last [string match {*.ends pair} [string trim $merged]] 1 0

puts "merged fingers of garbled netlists"
check_error fingers "a garbled parameter" {merge [string map {ad=1p ad=1q} $text]}
check_error fingers "a missing area" {merge [string map {{ad=5p } {}} $text]}
check_error fingers "a missing end" {merge [string map {{.ends pair} {}} $text]}
