# Op-amp and trim DAC layout

# Read the paths and cells
if {[info exists env(LAYOUT_NETLIST)]} {
    set netlist_dir $env(LAYOUT_NETLIST)
} else {
    set netlist_dir build/netlist
}
if {[info exists env(LAYOUT_OUT)]} {
    set out_dir $env(LAYOUT_OUT)
} else {
    set out_dir build/layout
}
if {[info exists env(LAYOUT_CELLS)]} {
    set top_cells $env(LAYOUT_CELLS)
} else {
    set top_cells {opamp trim_dac}
}

# Floorplan, bottom row first
# Each entry is a style, a row name, the devices it holds and its options.
# Devices that no entry names go to the general rows of their own model. With
# the option like, an array also takes every device that no entry names and
# that has the first device's model, length and finger width.
set floorplan(opamp) {
    {among      output_n {M8 M10}}
    {general    nmos     {}}
    {interleave cascode  {M28 M29}}
    {interleave mirror   {M5 M6}   dummies}
    {quad       input    {M3 M4}}
    {interleave tail     {M2 M32}  dummies}
    {general    pmos     {}}
    {among      output_p {M7 M9}}
    {general    rppd     {}}
    {general    cap_cmim {}}
}
set floorplan(trim_dac) {
    {centroid   cells    {M1 M2 M5 M8 M11 M14 M17} {dummies like}}
    {general    pmos     {}}
    {general    nmos     {}}
}

# Nets on wide straps, with their track and trunk widths
set wide_nets {vdd vss out}
set wide_track 2.0
set wide_trunk 4.0

# Geometry in um
set grid 0.005
set strap 0.38
set track 0.38
set track_space 0.40
set trunk_space 0.50
set via 0.26
set unit_gap 1.70
set gate_offset 0.75
set ring_clear 0.60
set row_gap 1.50
set finger_max 20.0
set row_min 60.0

proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Paint a contact centred on a point, with its two metals around it
proc contact {layer x y {width 0} {height 0}} {
    global via
    if {$width < $via} {set width $via}
    if {$height < $via} {set height $via}
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    foreach metal [dict get $metals $layer] {
        rect $metal [expr {$x - $width / 2 - 0.06}] [expr {$y - $height / 2 - 0.06}] \
            [expr {$x + $width / 2 + 0.06}] [expr {$y + $height / 2 + 0.06}]
    }
    rect $layer [expr {$x - $width / 2}] [expr {$y - $height / 2}] \
        [expr {$x + $width / 2}] [expr {$y + $height / 2}]
}

proc fail {message} {
    puts stderr "opamp_layout: $message"
    exit 1
}

# Read one subcircuit's devices
proc read_netlist {cell path} {
    global devices order ports
    if {![file readable $path]} {fail "no netlist $path"}
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    set order($cell) {}
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} $line]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports($cell) [lrange $words 2 end]
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} break
        set name [lindex $words 0]
        set nodes {}
        set params [dict create w 0 l 0 ng 1 m 1]
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set params [string tolower $key] $value
            } else {
                lappend nodes $word
            }
        }
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        switch -glob -- [string toupper [string index $name 0]] {
            X {}
            C - R {
                puts "warning: $cell $name is an ideal element and is not drawn"
                continue
            }
            default {fail "$cell $name is no kit device"}
        }
        if {$model ni {sg13_hv_nmos sg13_hv_pmos rppd cap_cmim}} {
            fail "$cell $name has model $model, which the script cannot draw"
        }
        set name [string range $name 1 end]
        set devices($cell,$name) [dict create model $model nets $nodes \
            w [to_um [dict get $params w]] l [to_um [dict get $params l]] \
            ng [expr {int([dict get $params ng])}] m [expr {int([dict get $params m])}]]
        lappend order($cell) $name
    }
    if {![info exists ports($cell)]} {fail "no .subckt $cell in $path"}
}

proc to_um {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+0-9.e]+)([fpnum]?)$} $text -> number suffix]} {
        fail "cannot read the size $text"
    }
    if {$suffix ne ""} {
        set number [expr {$number * [dict get $scale [string tolower $suffix]]}]
    }
    if {$suffix ne "" || $number < 1e-2} {set number [expr {$number * 1e6}]}
    return [format %.4f $number]
}

# Split devices into units
# A unit is one drawn instance: nf fingers of width wf. A device keeps its own
# finger width unless that is above finger_max, and then it is folded again.
proc finger_width {device} {
    global finger_max
    if {[dict get $device model] ni {sg13_hv_nmos sg13_hv_pmos}} {
        return [list [dict get $device w] 1]
    }
    set fingers [dict get $device ng]
    set width [expr {[dict get $device w] / $fingers}]
    if {$width > $finger_max} {
        set fingers [expr {int(ceil([dict get $device w] / $finger_max))}]
        set width [expr {[dict get $device w] / $fingers}]
    }
    return [list [format %.2f $width] $fingers]
}

proc make_unit {cell name nf {wf ""}} {
    global devices
    set device $devices($cell,$name)
    if {$wf eq ""} {set wf [lindex [finger_width $device] 0]}
    return [dict create device $name model [dict get $device model] nets [dict get $device nets] \
        wf $wf l [dict get $device l] nf $nf]
}

proc finger_count {cell name} {
    global devices
    set fingers [lindex [finger_width $devices($cell,$name)] 1]
    return [expr {$fingers * [dict get $devices($cell,$name) m]}]
}

# Split a device into count units as evenly as possible
proc split_device {cell name count} {
    global devices
    set wf [lindex [finger_width $devices($cell,$name)] 0]
    set fingers [finger_count $cell $name]
    if {$count > $fingers} {set count $fingers}
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        set nf [expr {($fingers * ($index + 1)) / $count - ($fingers * $index) / $count}]
        lappend units [make_unit $cell $name $nf $wf]
    }
    return $units
}

proc dummy_of {unit rail} {
    dict set unit device dummy
    dict set unit nets [list $rail $rail $rail $rail]
    dict set unit nf 1
    return $unit
}

# Order units so that every device is spread evenly and the row is mirror symmetric
proc mirrored {groups} {
    set half {}
    set middle {}
    set taken {}
    set total {}
    foreach group $groups {
        lappend total [expr {[llength $group] / 2}]
        lappend taken 0
        if {[llength $group] % 2} {lappend middle [lindex $group end]}
    }
    set count [tcl::mathop::+ {*}$total]
    for {set step 0} {$step < $count} {incr step} {
        set best -1
        set best_share 2.0
        foreach size $total used $taken index [lsearch -all $total *] {
            if {$used >= $size} continue
            set share [expr {double($used) / $size}]
            if {$share < $best_share} {set best $index; set best_share $share}
        }
        lappend half [lindex $groups $best [lindex $taken $best]]
        lset taken $best [expr {[lindex $taken $best] + 1}]
    }
    return [concat $half $middle [lreverse $half]]
}

# Plan the rows of the floorplan
proc plan_rows {cell} {
    global devices order floorplan
    set placed {}
    set rows {}
    foreach entry $floorplan($cell) {
        foreach name [lindex $entry 2] {
            if {[info exists devices($cell,$name)]} {lappend placed $name}
        }
    }
    set entries {}
    foreach entry $floorplan($cell) {
        set first [lindex $entry 2 0]
        if {"like" in [lindex $entry 3] && [info exists devices($cell,$first)]} {
            set pattern [like_key $devices($cell,$first)]
            foreach name $order($cell) {
                if {$name ni $placed && [like_key $devices($cell,$name)] eq $pattern} {
                    lset entry 2 [concat [lindex $entry 2] $name]
                    lappend placed $name
                }
            }
        }
        lappend entries $entry
    }
    foreach entry $entries {
        lassign $entry style row_name names options
        set present {}
        foreach name $names {
            if {[info exists devices($cell,$name)]} {
                lappend present $name
            } else {
                puts "warning: $cell has no $name for row $row_name; the row goes without it"
            }
        }
        set dummies [expr {"dummies" in $options}]
        switch -- $style {
            quad {
                if {[llength $present] != 2} {
                    set rows [concat $rows [general_rows $cell $present $row_name]]
                    continue
                }
                # Split each side in four, or in two when it has fewer fingers
                lassign $present first second
                set fewest [expr {min([finger_count $cell $first], [finger_count $cell $second])}]
                if {$fewest >= 4} {
                    set a [split_device $cell $first 4]
                    set b [split_device $cell $second 4]
                    lappend rows [dict create name ${row_name}_0 units [list [lindex $a 0] [lindex $b 0] [lindex $b 1] [lindex $a 1]]]
                    lappend rows [dict create name ${row_name}_1 units [list [lindex $b 2] [lindex $a 2] [lindex $a 3] [lindex $b 3]]]
                } elseif {$fewest >= 2} {
                    set a [split_device $cell $first 2]
                    set b [split_device $cell $second 2]
                    lappend rows [dict create name ${row_name}_0 units [list [lindex $a 0] [lindex $b 0]]]
                    lappend rows [dict create name ${row_name}_1 units [list [lindex $b 1] [lindex $a 1]]]
                } else {
                    set rows [concat $rows [general_rows $cell $present $row_name]]
                }
            }
            interleave {
                set groups {}
                foreach name $present {
                    lappend groups [split_device $cell $name [finger_count $cell $name]]
                }
                set units [mirrored $groups]
                if {$dummies && [llength $units]} {
                    set rail [lindex [dict get [lindex $units 0] nets] 3]
                    set units [concat [list [dummy_of [lindex $units 0] $rail]] $units [list [dummy_of [lindex $units end] $rail]]]
                }
                lappend rows [dict create name $row_name units $units]
            }
            among {
                if {[llength $present] != 2} {
                    set rows [concat $rows [general_rows $cell $present $row_name]]
                    continue
                }
                # Split the output device into an even number of blocks of about 20 fingers
                lassign $present big small
                set pieces [expr {max(2, 2 * int(round([finger_count $cell $big] / 20.0)))}]
                set big_units [split_device $cell $big $pieces]
                set small_units [split_device $cell $small 1]
                set half [expr {[llength $big_units] / 2}]
                set units [concat [lrange $big_units 0 [expr {$half - 1}]] $small_units [lrange $big_units $half end]]
                lappend rows [dict create name $row_name units $units]
            }
            centroid {
                set rows [concat $rows [centroid_rows $cell $present $row_name $dummies]]
            }
            general {
                set rest {}
                foreach name $order($cell) {
                    if {$name ni $placed && [dict get $devices($cell,$name) model] eq "sg13_hv_$row_name" || \
                            $name ni $placed && [dict get $devices($cell,$name) model] eq $row_name} {
                        lappend rest $name
                    }
                }
                set rows [concat $rows [general_rows $cell $rest $row_name]]
            }
            default {fail "unknown style $style"}
        }
    }
    foreach name $order($cell) {
        if {$name ni $placed} {
            set model [dict get $devices($cell,$name) model]
            set kind [string map {sg13_hv_ ""} $model]
            set listed 0
            foreach entry $floorplan($cell) {
                if {[lindex $entry 0] eq "general" && [lindex $entry 1] eq $kind} {set listed 1}
            }
            if {!$listed} {fail "$cell $name ($model) has no row in the floorplan"}
        }
    }
    return $rows
}

proc like_key {device} {
    return [list [dict get $device model] [dict get $device l] [lindex [finger_width $device] 0]]
}

# Fill general rows, tallest units first, and keep one body net in each row
proc general_rows {cell names row_name} {
    global devices row_min
    set units {}
    foreach name $names {
        set device $devices($cell,$name)
        lassign [finger_width $device] wf fingers
        for {set copy 0} {$copy < [dict get $device m]} {incr copy} {
            lappend units [make_unit $cell $name $fingers $wf]
        }
    }
    set units [lsort -real -decreasing -command compare_height $units]
    set rows {}
    set current {}
    set width 0
    set body ""
    foreach unit $units {
        set unit_body [unit_body $unit]
        set unit_width [unit_width $unit]
        if {[llength $current] && ($width + $unit_width > $row_min || $unit_body ne $body)} {
            lappend rows [dict create name ${row_name}_[llength $rows] units $current]
            set current {}
            set width 0
        }
        lappend current $unit
        set width [expr {$width + $unit_width}]
        set body $unit_body
    }
    if {[llength $current]} {
        lappend rows [dict create name ${row_name}_[llength $rows] units $current]
    }
    return $rows
}

proc compare_height {a b} {
    set first [list [dict get $a model] [unit_body $a] [dict get $a wf]]
    set second [list [dict get $b model] [unit_body $b] [dict get $b wf]]
    if {[lrange $first 0 1] ne [lrange $second 0 1]} {
        return [string compare [lrange $second 0 1] [lrange $first 0 1]]
    }
    return [expr {[lindex $first 2] < [lindex $second 2] ? -1 : [lindex $first 2] > [lindex $second 2]}]
}

proc unit_body {unit} {
    set nets [dict get $unit nets]
    switch -- [dict get $unit model] {
        sg13_hv_nmos - sg13_hv_pmos {return [lindex $nets 3]}
        rppd {return [lindex $nets 2]}
        default {return ""}
    }
}

# Common-centroid array
# Every device takes positions in pairs that mirror through the array's centre.
# The smallest odd device takes the centre, and the spare positions, which end
# up farthest out, hold dummies.
proc centroid_rows {cell names row_name dummies} {
    global devices
    set groups {}
    set total 0
    foreach name $names {
        lassign [finger_width $devices($cell,$name)] wf fingers
        set fingers [expr {$fingers * [dict get $devices($cell,$name) m]}]
        lappend groups [list $name $fingers $wf]
        incr total $fingers
    }
    set side [expr {int(ceil(sqrt($total)))}]
    if {$side % 2 == 0} {incr side}
    set columns $side
    set rows_count $side
    while {($rows_count - 2) * $columns >= $total} {incr rows_count -2}
    set centre_row [expr {($rows_count - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]

    # Pair the positions, nearest the centre first
    set pairs {}
    for {set row 0} {$row < $rows_count} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set mirror_row [expr {$rows_count - 1 - $row}]
            set mirror_column [expr {$columns - 1 - $column}]
            if {$row * $columns + $column > $mirror_row * $columns + $mirror_column} continue
            set distance [expr {hypot(($row - $centre_row) * 3.0, $column - $centre_column)}]
            lappend pairs [list $distance $row $column $mirror_row $mirror_column]
        }
    }
    set pairs [lsort -real -index 0 $pairs]
    array set slot {}
    set odd {}
    set left {}
    foreach group [lsort -integer -index 1 $groups] {
        lassign $group name fingers
        if {$fingers % 2} {lappend odd $name}
        lappend left [list $name [expr {$fingers / 2}] [expr {max(1, $fingers / 2)}]]
    }
    set next 0
    if {[llength $odd]} {
        set first [lindex $pairs 0]
        if {[lindex $first 1] == [lindex $first 3] && [lindex $first 2] == [lindex $first 4]} {
            set slot([lindex $first 1],[lindex $first 2]) [lindex $odd 0]
            set odd [lrange $odd 1 end]
            set next 1
        }
    }
    while {[llength $odd]} {
        lassign [lindex $pairs $next] distance row column mirror_row mirror_column
        set slot($row,$column) [lindex $odd 0]
        set slot($mirror_row,$mirror_column) [expr {[llength $odd] > 1 ? [lindex $odd 1] : "dummy"}]
        set odd [lrange $odd 2 end]
        incr next
    }
    while {$next < [llength $pairs]} {
        set best -1
        set best_share 2.0
        foreach entry $left index [lsearch -all $left *] {
            lassign $entry name remaining size
            if {$remaining == 0} continue
            set share [expr {1.0 - double($remaining) / $size}]
            if {$share < $best_share} {set best $index; set best_share $share}
        }
        if {$best < 0} break
        lassign [lindex $pairs $next] distance row column mirror_row mirror_column
        set name [lindex $left $best 0]
        set slot($row,$column) $name
        set slot($mirror_row,$mirror_column) $name
        lset left $best 1 [expr {[lindex $left $best 1] - 1}]
        incr next
    }

    # Build the rows, with a dummy at both ends
    set reference [make_unit $cell [lindex $names 0] 1]
    set rail [lindex [dict get $reference nets] 3]
    set rows {}
    for {set row 0} {$row < $rows_count} {incr row} {
        set units {}
        if {$dummies} {lappend units [dummy_of $reference $rail]}
        for {set column 0} {$column < $columns} {incr column} {
            if {[info exists slot($row,$column)] && $slot($row,$column) ne "dummy"} {
                lappend units [make_unit $cell $slot($row,$column) 1]
            } else {
                lappend units [dummy_of $reference $rail]
            }
        }
        if {$dummies} {lappend units [dummy_of $reference $rail]}
        lappend rows [dict create name ${row_name}_$row units $units]
    }
    return $rows
}

# Unit geometry
# Terminals are pins: a net, a point and the layer of the strap that leaves
# the point upwards. Offsets are from the unit's centre.
proc finger_pitch {unit} {
    return [expr {[dict get $unit l] + 0.38}]
}

proc unit_width {unit} {
    global unit_gap gate_offset
    switch -- [dict get $unit model] {
        sg13_hv_nmos - sg13_hv_pmos {
            return [expr {[dict get $unit nf] * [finger_pitch $unit] + $unit_gap}]
        }
        rppd {return [expr {[dict get $unit wf] + 2.4}]}
        cap_cmim {return [expr {[dict get $unit wf] + 4.0}]}
    }
}

# Left, bottom, right and top of a unit's drawing and its own wiring
proc unit_extent {unit} {
    global gate_offset
    set wf [dict get $unit wf]
    set l [dict get $unit l]
    switch -- [dict get $unit model] {
        sg13_hv_nmos - sg13_hv_pmos {
            set half [expr {[dict get $unit nf] * [finger_pitch $unit] / 2.0}]
            return [list [expr {-$half - $gate_offset - 0.18}] [expr {-$wf / 2 - 0.40}] \
                [expr {$half + 0.15}] [expr {$wf / 2 + 0.42}]]
        }
        rppd {
            set end [expr {$l / 2 + 0.28 + 0.20}]
            return [list [expr {-$wf / 2 - 0.90}] [expr {-$end}] [expr {$wf / 2 + 0.10}] $end]
        }
        cap_cmim {
            return [list [expr {-$wf / 2 - 0.60}] [expr {-$l / 2 - 0.60}] \
                [expr {$wf / 2 + 0.60}] [expr {$l / 2 + 3.80}]]
        }
    }
}

proc unit_pins {unit} {
    global gate_offset
    set nets [dict get $unit nets]
    set wf [dict get $unit wf]
    set l [dict get $unit l]
    set pins {}
    switch -- [dict get $unit model] {
        sg13_hv_nmos - sg13_hv_pmos {
            lassign $nets drain gate source
            set nf [dict get $unit nf]
            set pitch [finger_pitch $unit]
            for {set column 0} {$column <= $nf} {incr column} {
                set x [expr {($column - $nf / 2.0) * $pitch}]
                lappend pins [list [expr {$column % 2 ? $source : $drain}] $x [expr {-$wf / 2 + 0.15}] m2 {}]
            }

            # Carry the top gate strap out to a via beside the first finger
            set x [expr {-$nf * $pitch / 2.0 - $gate_offset}]
            set y [expr {$wf / 2 + 0.22}]
            set first [expr {-($nf - 1) * $pitch / 2.0}]
            set feed [list [list rect m1 $x [expr {$y - 0.08}] $first [expr {$y + 0.08}]]]
            lappend feed [list contact via1 $x $y]
            lappend pins [list $gate $x $y m2 $feed]
        }
        rppd {
            set end [expr {$l / 2 + 0.28}]
            set x [expr {-$wf / 2 - 0.75}]
            lappend pins [list [lindex $nets 0] 0 $end m2 {}]

            # Take the lower end out to the left, clear of the upper one
            lappend pins [list [lindex $nets 1] $x [expr {-$end}] m2 [list \
                [list rect m2 [expr {$x - 0.19}] [expr {-$end - 0.19}] 0 [expr {-$end + 0.19}]]]]
        }
        cap_cmim {
            set plate [expr {$l / 2 + 0.60}]
            set pad [expr {$plate + 0.60 + 1.0}]
            set top_x [expr {$wf / 2 - 2.0}]
            set bottom_x [expr {-$wf / 2 + 2.0}]

            # Top plate: TopMetal1 tab, TopVia1 onto a Metal5 pad, then Via4
            lappend pins [list [lindex $nets 0] $top_x [expr {$pad + 1.0}] m4 [list \
                [list rect metal6 [expr {$top_x - 1.0}] [expr {$l / 2 - 2.0}] [expr {$top_x + 1.0}] [expr {$pad + 1.0}]] \
                [list rect m5 [expr {$top_x - 1.0}] [expr {$pad - 1.0}] [expr {$top_x + 1.0}] [expr {$pad + 1.6}]] \
                [list rect via5 [expr {$top_x - 0.5}] [expr {$pad - 0.5}] [expr {$top_x + 0.5}] [expr {$pad + 0.5}]] \
                [list contact via4 $top_x [expr {$pad + 1.2}]]]]

            # Bottom plate: Metal5 tab, then Via4
            lappend pins [list [lindex $nets 1] $bottom_x [expr {$pad + 1.0}] m4 [list \
                [list rect m5 [expr {$bottom_x - 1.0}] [expr {$plate - 0.2}] [expr {$bottom_x + 1.0}] [expr {$pad + 1.6}]] \
                [list contact via4 $bottom_x [expr {$pad + 1.2}]]]]
        }
    }
    return $pins
}

# Draw each kind of unit once, in a cell of its own
proc unit_cell {top unit} {
    global drawn_cells out_dir
    set model [dict get $unit model]
    set tag [string map {. p} [format "w%g_l%g_f%d" [dict get $unit wf] [dict get $unit l] [dict get $unit nf]]]
    set name ${top}_${model}_$tag
    if {[info exists drawn_cells($name)]} {return $name}
    load $name
    box values 0 0 0 0
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            set params [dict merge [sg13g2::${model}_defaults] [dict create \
                w [dict get $unit wf] l [dict get $unit l] nf [dict get $unit nf] \
                guard 0 conn_gates 1 gate_ring 0 topc 1 botc 1 viagate 0 doports 0]]
            sg13g2::${model}_draw $params
        }
        rppd {
            set params [dict merge [sg13g2::rppd_defaults] [dict create \
                w [dict get $unit wf] l [dict get $unit l] bar 0 guard 0 doports 0]]
            sg13g2::rppd_draw $params
        }
        cap_cmim {
            set params [dict merge [sg13g2::cap_cmim_defaults] [dict create \
                w [dict get $unit wf] l [dict get $unit l] doports 0]]
            sg13g2::cap_cmim_draw $params
        }
    }
    select top cell
    set drawn_cells($name) [box values]
    save $name
    return $name
}

# GDS patch for EXTBlock
# Magic leaves EXTBlock (111/0) out of its GDS around rppd, and without it the
# resistor is no device to the kit's deck. The boxes are written into the top
# cell's structure after Magic has written the file.
proc gds_real {bytes} {
    binary scan $bytes cucu7 first rest
    set mantissa 0.0
    foreach byte $rest {set mantissa [expr {$mantissa * 256.0 + $byte}]}
    set value [expr {$mantissa / pow(2, 56) * pow(16, ($first & 0x7f) - 64)}]
    return [expr {$first & 0x80 ? -$value : $value}]
}

proc add_gds_boxes {path cell layer datatype boxes} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set offset 0
    set current ""
    set unit 1e-9
    set insert -1
    while {$offset + 4 <= [string length $data]} {
        binary scan $data @${offset}Sucu length type
        if {$length < 4} break
        switch -- $type {
            3 {set unit [gds_real [string range $data [expr {$offset + 12}] [expr {$offset + 19}]]]}
            6 {set current [string trimright [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]] \0]}
            7 {if {$current eq $cell} {set insert $offset}}
        }
        incr offset $length
    }
    if {$insert < 0} {fail "no structure $cell in $path"}
    set elements ""
    foreach area $boxes {
        lassign [lmap value $area {expr {round($value * 1e-6 / $unit)}}] x1 y1 x2 y2
        append elements [binary format SS 4 0x0800] [binary format SSS 6 0x0D02 $layer] \
            [binary format SSS 6 0x0E02 $datatype] [binary format SS 44 0x1003] \
            [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]] [binary format SS 4 0x1100]
    }
    set handle [open $path wb]
    puts -nonewline $handle "[string range $data 0 [expr {$insert - 1}]]$elements[string range $data $insert end]"
    close $handle
}

# Row drawing
proc net_width {net kind} {
    global wide_nets wide_track wide_trunk track
    if {$net in $wide_nets} {
        return [expr {$kind eq "trunk" ? $wide_trunk : $wide_track}]
    }
    return $track
}

proc spacing_after {unit} {
    switch -- [dict get $unit model] {
        sg13_hv_nmos - sg13_hv_pmos {return 0.60}
        rppd {return 0.80}
        cap_cmim {return 3.00}
    }
}

proc ring_params {model} {
    global sg13g2::ruleset
    if {$model eq "sg13_hv_pmos"} {
        set kind {plus_diff_type hvnsd plus_contact_type hvnsc sub_type nwell guard_sub_surround 0.62}
    } else {
        set kind {plus_diff_type hvpsd plus_contact_type hvpsc sub_type psub}
    }
    return [dict merge $sg13g2::ruleset $kind {full_metal 1 diff_width 0.36}]
}

proc nets_of_row {row} {
    set nets {}
    foreach unit [dict get $row units] {
        set body [unit_body $unit]
        if {$body ne "" && $body ni $nets} {lappend nets $body}
    }
    foreach unit [dict get $row units] {
        foreach pin [unit_pins $unit] {
            if {[lindex $pin 0] ni $nets} {lappend nets [lindex $pin 0]}
        }
    }
    return $nets
}

# Draw one row from y_base and return its tracks and its top edge
proc draw_row {top row y_base x_start trunks} {
    global ring_clear track_space drawn_cells via strap
    set units [dict get $row units]
    set model [dict get [lindex $units 0] model]
    set ringed [expr {$model ne "cap_cmim"}]

    # Place the units, bottom aligned
    set inner_bottom [expr {$ringed ? $y_base + 0.36 + $ring_clear : $y_base}]
    set cursor [expr {$x_start + ($ringed ? 0.36 + $ring_clear : 0)}]
    set placed {}
    set inner_top $inner_bottom
    foreach unit $units {
        lassign [unit_extent $unit] left bottom right up
        set cx [snap [expr {$cursor - $left}]]
        set cy [snap [expr {$inner_bottom - $bottom}]]
        set name [unit_cell $top $unit]
        load $top
        lassign $drawn_cells($name) llx lly
        box values [snap [expr {$cx + $llx}]]um [snap [expr {$cy + $lly}]]um \
            [snap [expr {$cx + $llx}]]um [snap [expr {$cy + $lly}]]um
        getcell $name
        lappend placed [list $unit $cx $cy]
        if {[dict get $unit model] eq "rppd"} {
            set half_w [expr {[dict get $unit wf] / 2 + 0.18}]
            set half_l [expr {[dict get $unit l] / 2 + 0.43 + 0.18}]
            lappend ::extblock [list [snap [expr {$cx - $half_w}]] [snap [expr {$cy - $half_l}]] \
                [snap [expr {$cx + $half_w}]] [snap [expr {$cy + $half_l}]]]
        }
        set cursor [expr {$cx + $right + [spacing_after $unit]}]
        set inner_top [expr {max($inner_top, $cy + $up)}]
    }
    set inner_right [expr {$cursor - [spacing_after [lindex $units end]]}]
    select clear

    # Draw the guard ring, and one well over a PMOS row
    set body [unit_body [lindex $units 0]]
    set ties {}
    if {$ringed} {
        set left [expr {$x_start + 0.18}]
        set right [expr {$inner_right + $ring_clear + 0.18}]
        set bottom [expr {$y_base + 0.18}]
        set ring_top [expr {$inner_top + $ring_clear + 0.18}]
        set centre_x [snap [expr {($left + $right) / 2}]]
        set centre_y [snap [expr {($bottom + $ring_top) / 2}]]
        box values ${centre_x}um ${centre_y}um ${centre_x}um ${centre_y}um
        sg13g2::guard_ring [snap [expr {$right - $left}]] [snap [expr {$ring_top - $bottom}]] [ring_params $model]
        if {$model eq "sg13_hv_pmos"} {
            rect nwell [expr {$left - 0.77}] [expr {$bottom - 0.77}] [expr {$right + 0.77}] [expr {$ring_top + 0.77}]
        }
        foreach x [list [expr {$left + 0.30}] [expr {$right - 0.30}]] {
            rect m1 [expr {$x - $strap / 2}] $ring_top [expr {$x + $strap / 2}] [expr {$ring_top + 0.70}]
            lappend ties [list $body $x [expr {$ring_top + 0.70}] m2 [list [list contact via1 $x [expr {$ring_top + 0.70}]]]]
        }
        set inner_top [expr {$ring_top + 0.18 + ($model eq "sg13_hv_pmos" ? 0.77 : 0)}]
        set inner_right [expr {$right + 0.18}]
    }

    # Move the pins to cell coordinates
    set pins $ties
    foreach item $placed {
        lassign $item unit cx cy
        foreach pin [unit_pins $unit] {
            lassign $pin net x y layer extras
            set moved {}
            foreach extra $extras {
                if {[lindex $extra 0] eq "rect"} {
                    lassign $extra kind layer_name x1 y1 x2 y2
                    lappend moved [list rect $layer_name [expr {$x1 + $cx}] [expr {$y1 + $cy}] [expr {$x2 + $cx}] [expr {$y2 + $cy}]]
                } else {
                    lassign $extra kind layer_name x1 y1
                    lappend moved [list contact $layer_name [expr {$x1 + $cx}] [expr {$y1 + $cy}]]
                }
            }
            lappend pins [list $net [expr {$x + $cx}] [expr {$y + $cy}] $layer $moved]
        }
    }

    # Run one track per net above the row
    set tracks [dict create]
    set level [expr {$inner_top + 0.80}]
    foreach net [nets_of_row $row] {
        set width [net_width $net track]
        set low [expr {1e9}]
        set high [expr {-1e9}]
        foreach pin $pins {
            if {[lindex $pin 0] eq $net} {
                set low [expr {min($low, [lindex $pin 1])}]
                set high [expr {max($high, [lindex $pin 1])}]
            }
        }
        if {[dict exists $trunks $net]} {
            set low [expr {min($low, [lindex [dict get $trunks $net] 0])}]
        }
        set low [expr {$low - max(0.30, [net_width $net trunk] / 2)}]
        set high [expr {$high + 0.30}]
        rect m3 $low $level $high [expr {$level + $width}]
        dict set tracks $net [list $level [expr {$level + $width}]]
        set level [expr {$level + $width + $track_space}]
    }

    # Strap every pin up to its track
    foreach pin $pins {
        lassign $pin net x y layer extras
        lassign [dict get $tracks $net] low high
        foreach extra $extras {
            if {[lindex $extra 0] eq "rect"} {
                rect {*}[lrange $extra 1 end]
            }
        }
        rect $layer [expr {$x - $strap / 2}] $y [expr {$x + $strap / 2}] $high
        foreach extra $extras {
            if {[lindex $extra 0] eq "contact"} {
                contact {*}[lrange $extra 1 end]
            }
        }
        set cut [expr {$layer eq "m2" ? "via2" : "via3"}]
        contact $cut $x [expr {($low + $high) / 2}] $via [expr {$high - $low - 0.12}]
    }
    return [dict create tracks $tracks top [expr {$level - $track_space}] right $inner_right]
}

# Tie the substrate to vss below the channel
# A cell with no NMOS row would otherwise leave its substrate open.
proc substrate_tap {x width} {
    set centre_y -2.5
    box values [snap $x]um ${centre_y}um [snap $x]um ${centre_y}um
    sg13g2::guard_ring [snap [expr {$width + 0.4}]] 1.6 [ring_params sg13_hv_nmos]
    rect m1 [expr {$x - $width / 2 + 0.2}] [expr {$centre_y - 0.8}] [expr {$x + $width / 2 - 0.2}] [expr {$centre_y + 0.8}]
    foreach layer {via1 via2 via3} {
        contact $layer $x $centre_y [expr {$width - 0.6}] 0.6
    }
    return [expr {$centre_y - 0.5}]
}

# Cell drawing
proc draw_cell {top} {
    global devices ports netlist_dir out_dir trunk_space row_gap drawn_cells
    foreach old [glob -nocomplain $out_dir/$top.mag $out_dir/${top}_*.mag $out_dir/$top.gds] {
        file delete $old
    }
    puts "reading $netlist_dir/$top.spice"
    read_netlist $top $netlist_dir/$top.spice
    set rows [plan_rows $top]
    set unit_count 0
    foreach row $rows {incr unit_count [llength [dict get $row units]]}
    puts "$top: [llength $rows] rows, $unit_count units"

    # Give each net that leaves a row, and each port, a trunk in the left channel
    set seen [dict create]
    foreach row $rows {
        foreach net [nets_of_row $row] {dict incr seen $net}
    }
    set global {}
    foreach net [concat {vdd vss} $ports($top) [dict keys $seen]] {
        if {$net in $global} continue
        if {$net in $ports($top) || [dict exists $seen $net] && [dict get $seen $net] > 1} {
            lappend global $net
        }
    }
    set trunks [dict create]
    set x 0.5
    foreach net $global {
        set width [net_width $net trunk]
        dict set trunks $net [list [expr {$x + $width / 2}] $width]
        set x [expr {$x + $width + $trunk_space}]
    }
    set x_start [expr {$x + 1.0}]

    # Draw the rows, bottom first
    load $top
    set y 0.0
    set right 0.0
    set track_list {}
    foreach row $rows {
        set result [draw_row $top $row $y $x_start $trunks]
        lappend track_list [dict get $result tracks]
        set y [expr {[dict get $result top] + $row_gap}]
        set right [expr {max($right, [dict get $result right])}]
        puts "  row [dict get $row name]: [llength [dict get $row units]] units, top at [format %.2f [dict get $result top]] um"
    }

    # Draw the trunks, their vias and the port labels
    foreach net $global {
        lassign [dict get $trunks $net] x width
        set low 1e9
        set high -1e9
        set crossings {}
        foreach tracks $track_list {
            if {[dict exists $tracks $net]} {
                lassign [dict get $tracks $net] bottom upper
                set low [expr {min($low, $bottom)}]
                set high [expr {max($high, $upper)}]
                lappend crossings [list $bottom $upper]
            }
        }
        if {![llength $crossings]} {
            set low 0.0
            set high 2.0
        }
        if {$net eq "vss"} {
            set low [expr {min($low, [substrate_tap $x $width])}]
        }
        rect m4 [expr {$x - $width / 2}] $low [expr {$x + $width / 2}] $high
        foreach crossing $crossings {
            lassign $crossing bottom upper
            contact via3 $x [expr {($bottom + $upper) / 2}] [expr {$width - 0.12}] [expr {$upper - $bottom - 0.12}]
        }
        if {$net in $ports($top)} {
            box values [snap [expr {$x - $width / 2}]]um [snap $low]um [snap [expr {$x + $width / 2}]]um [snap [expr {$low + min(2.0, $high - $low)}]]um
            label $net c m4
            select area label
            port make
            select clear
        }
    }

    select top cell
    puts "$top: [box values] um"
    save $top
    gds write $top.gds
    if {[llength $::extblock]} {
        add_gds_boxes $top.gds $top 111 0 $::extblock
    }
    puts "wrote $out_dir/$top.gds"
}

# Draw every cell
# Stop with an error on any failure, since Magic would otherwise wait at its
# prompt after a script error.
set out_dir [file normalize $out_dir]
set netlist_dir [file normalize $netlist_dir]
file mkdir $out_dir
cd $out_dir
foreach top $top_cells {
    array unset drawn_cells
    set extblock {}
    if {[catch {draw_cell $top} message]} {
        fail "$top: $message"
    }
}
quit -noprompt
