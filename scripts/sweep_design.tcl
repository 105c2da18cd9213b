#!/usr/bin/env tclsh
# Efficiency design point sweep

source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] docpart.tcl]

set corners {typ slow fast}
set levels(tail) {0.8 1.0 1.25}
set levels(classab) {0.4 0.6 0.8 1.0}
set levels(width) {0.8 1.0 1.25 1.5}
set levels(band) {0.75 1.0 1.25}
set knobs {tail classab width band}
set cross_point {tail 1.25 classab 0.4}
set targets {efficiency_typ 71 efficiency_every 69 tracking_every 40}
set margin_target 55
set record [file join $root doc losses.md]
set section_begin "<!-- sweep begin -->"
set section_end "<!-- sweep end -->"
set status_polls 2000
set script_path [file normalize [info script]]

# Devices that each knob scales, as cell, device and how
# The bias mirrors and the hysteresis sink keep their finger count, so their ratio is exact.
# The switches and the driver keep their finger width and round the finger count.
set knob_devices(tail) {
    bias XM2 width
}
set knob_devices(classab) {
    bias XM3 width
}
set knob_devices(width) {
    power_stage XMP fingers
    power_stage XMN fingers
    deadtime XMPP2 fingers
    deadtime XMNP2 fingers
    deadtime XMPP3 fingers
    deadtime XMNP3 fingers
    deadtime XMPA fingers
    deadtime XMPG fingers
    deadtime XMNG fingers
    deadtime XMNA fingers
    deadtime XMPN3 fingers
    deadtime XMNN3 fingers
}
set knob_devices(band) {
    comparator XM14 width
}

# Parameters that each knob moves, for the scaling table
set knob_parameters(tail) {iq_idle iq_track iqo_track leq_track fc_track ilim_track}
set knob_parameters(classab) {iq_idle iq_track iqo_track leq_track fc_track ilim_track}
set knob_parameters(width) {r_p r_n e_sw0 e_sw1 t_diode t_diode_rise t_on t_off}
set knob_parameters(band) {band mean t_on t_off}

# Knobs whose devices sit in the op-amp's and in the power stage's fit decks
set opamp_knobs {tail classab band}
set power_knobs {width}

# Combine the changes of these as ratios
# The output inductance and the crossover follow the product of the op-amp's two transconductances,
# so the tail's and the class-AB current's changes multiply.
set ratio_parameters {leq_idle leq_track fc_idle fc_track}

# Bench sinks of opamp_square for each op-amp knob
set square_sinks {tail {iamp ib vss 10u} classab {iab ib_ab vss 6u}}

# Parse a value with an engineering suffix
proc spice_value {text} {
    if {![regexp {^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)$} $text -> number suffix]} {
        error "\"$text\" is not a SPICE number"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    set suffix [string tolower $suffix]
    if {![dict exists $scale $suffix]} {
        error "\"$text\" has an unknown suffix"
    }
    return [expr {$number*[dict get $scale $suffix]}]
}

# Format a width in micrometres
proc micrometres {value} {
    return "[format %.6g [expr {$value*1e6}]]u"
}

# Find one device line inside one subcircuit, as its line index
proc device_index {lines cell device} {
    set inside 0
    set found -1
    set index 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && [string tolower [lindex $words 0]] eq ".ends"} {
            set inside 0
        } elseif {$inside && [lindex $words 0] eq $device} {
            if {$found >= 0} {
                error "$device appears twice in $cell"
            }
            set found $index
        }
        incr index
    }
    if {$found < 0} {
        error "no $device in subcircuit $cell"
    }
    return $found
}

# Scale the width of one device, by finger width or by finger count
proc scale_device {text cell device factor mode} {
    if {![string is double -strict $factor] || $factor <= 0} {
        error "scale factor $factor of $device is not a positive number"
    }
    set lines [split $text \n]
    set index [device_index $lines $cell $device]
    set line [lindex $lines $index]
    if {![regexp {\mw=(\S+)} $line -> width_text] || ![regexp {\mng=(\d+)} $line -> fingers]} {
        error "$device in $cell has no w and ng"
    }
    set width [spice_value $width_text]
    switch -- $mode {
        width {
            set new_width [expr {$width*$factor}]
            set new_fingers $fingers
        }
        fingers {
            set new_fingers [expr {max(1, round($fingers*$factor))}]
            set new_width [expr {$width/$fingers*$new_fingers}]
        }
        default {
            error "unknown scaling mode $mode"
        }
    }
    regsub {\mw=\S+} $line "w=[micrometres $new_width]" line
    regsub {\mng=\d+} $line "ng=$new_fingers" line
    return [join [lreplace $lines $index $index $line] \n]
}

# Return one device line of a netlist
proc device_line {text cell device} {
    set lines [split $text \n]
    return [string trim [lindex $lines [device_index $lines $cell $device]]]
}

# Apply one knob level to the cells' netlist
proc apply_knob {text knob level} {
    global knob_devices
    if {![info exists knob_devices($knob)]} {
        error "unknown knob $knob"
    }
    foreach {cell device mode} $knob_devices($knob) {
        set text [scale_device $text $cell $device $level $mode]
    }
    return $text
}

# Exponent of a power law through two sizes
proc scaling_exponent {size_a value_a size_b value_b} {
    foreach value [list $size_a $value_a $size_b $value_b] {
        if {![string is double -strict $value] || $value <= 0} {
            error "a power law needs positive sizes and values, not $value"
        }
    }
    if {$size_a == $size_b} {
        error "two equal sizes give no exponent"
    }
    return [expr {log($value_b/$value_a)/log($size_b/$size_a)}]
}

# Add each knob's change of every parameter to the base fit, or multiply by it for a ratio parameter
proc combine_fits {base changes {ratios {}}} {
    set result $base
    foreach change $changes {
        dict for {name value} $change {
            if {![dict exists $base $name]} {
                error "a knob's fit has $name, which the base fit has not"
            }
            if {$name in $ratios} {
                if {[dict get $base $name] <= 0 || $value <= 0} {
                    error "$name must be positive to combine as a ratio"
                }
                dict set result $name [expr {[dict get $result $name]*$value/[dict get $base $name]}]
            } else {
                dict set result $name [expr {[dict get $result $name] + $value - [dict get $base $name]}]
            }
        }
    }
    return $result
}

# Take the rising edge's body diode out, as a closed-loop handover would
proc with_handover {params} {
    foreach name {t_diode t_diode_rise} {
        if {![dict exists $params $name]} {
            error "the fit has no $name"
        }
    }
    set falling [expr {[dict get $params t_diode] - [dict get $params t_diode_rise]}]
    if {$falling < 0} {
        error "the rising edge's diode time is above the whole diode time"
    }
    dict set params t_diode $falling
    dict set params t_diode_rise 0
    return $params
}

# Pick the point that meets the targets with the most tracking margin
# Each result is a point name and a dict of corner to efficiency and tracking.
proc choose_point {results targets} {
    set best ""
    set best_margin -1e9
    set best_efficiency -1e9
    foreach {point figures} $results {
        set feasible 1
        set worst_tracking -1e9
        set worst_efficiency 1e9
        dict for {corner values} $figures {
            lassign $values efficiency tracking
            foreach value [list $efficiency $tracking] {
                if {![string is double -strict $value] || $value != $value} {
                    error "point $point has no figure at $corner"
                }
            }
            if {$efficiency < [dict get $targets efficiency_every] || $tracking > [dict get $targets tracking_every]} {
                set feasible 0
            }
            if {$corner eq "typ" && $efficiency < [dict get $targets efficiency_typ]} {
                set feasible 0
            }
            set worst_tracking [expr {max($worst_tracking, $tracking)}]
            set worst_efficiency [expr {min($worst_efficiency, $efficiency)}]
        }
        if {![dict exists $figures typ]} {
            error "point $point has no typical corner"
        }
        set margin [expr {[dict get $targets tracking_every] - $worst_tracking}]
        if {$feasible && ($margin > $best_margin
                || ($margin == $best_margin && $worst_efficiency > $best_efficiency))} {
            set best $point
            set best_margin $margin
            set best_efficiency $worst_efficiency
        }
    }
    if {$best eq ""} {
        error "no point meets the targets"
    }
    return $best
}

# Pick the point nearest the efficiency targets among those that meet the tracking target
# The shortfall is the larger of the two efficiency targets' misses, in points.
proc nearest_point {results targets} {
    set best ""
    set best_shortfall 1e9
    foreach {point figures} $results {
        set shortfall -1e9
        set tracked 1
        dict for {corner values} $figures {
            lassign $values efficiency tracking
            foreach value [list $efficiency $tracking] {
                if {![string is double -strict $value] || $value != $value} {
                    error "point $point has no figure at $corner"
                }
            }
            if {$tracking > [dict get $targets tracking_every]} {
                set tracked 0
            }
            set shortfall [expr {max($shortfall, [dict get $targets efficiency_every] - $efficiency)}]
            if {$corner eq "typ"} {
                set shortfall [expr {max($shortfall, [dict get $targets efficiency_typ] - $efficiency)}]
            }
        }
        if {$tracked && $shortfall < $best_shortfall} {
            set best $point
            set best_shortfall $shortfall
        }
    }
    if {$best eq ""} {
        error "no point meets the tracking target"
    }
    return [list $best $best_shortfall]
}

# Replace the text between two markers, or make the file with both sections
proc write_section {path begin end text} {
    global section_begin section_end
    if {![file exists $path]} {
        set frame "# Losses\n\n<!-- losses begin -->\n<!-- losses end -->\n\n$section_begin\n$section_end\n"
        spit $path $frame
    }
    write_between $path $begin $end [split $text \n]
}

# Name the tree that the sweep ran on
proc tree_name {} {
    global root
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        return "a tree outside git on $date"
    }
    if {[catch {exec git -C $root diff --quiet HEAD -- cells spice benches model scripts}]} {
        return "the working tree of $date on commit $commit, with uncommitted changes"
    }
    return "commit $commit on $date"
}

# Fit one knob point, with the cells' netlist edited for it
proc fit_point {corner_dir point cells} {
    global env
    set folder [file join $corner_dir $point]
    file mkdir $folder
    spit [file join $folder cells.spice] $cells
    file copy -force [file join $corner_dir cavity_tracker_avg.osdi] [file join $folder cavity_tracker_avg.osdi]
    set env(SIGNOFF_DIR) $folder
    set env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set params {}
    foreach {name value unit about} [fit] {
        dict set params $name $value
    }
    return $params
}

# Reuse a block run that a knob cannot move
# The op-amp decks do not hold the switches or the driver, and the power decks hold no op-amp,
# bias or comparator, so each knob point reruns only the decks that its devices are in.
if {[info commands run_deck_uncached] ne ""} {
    rename run_deck_uncached ""
}
rename run_deck run_deck_uncached
set run_cache [dict create]
set cache_key ""
proc run_deck {name deck params {with_cells 1}} {
    global run_cache cache_key
    if {!$with_cells || $cache_key eq ""} {
        return [run_deck_uncached $name $deck $params $with_cells]
    }
    if {[string match *opamp_fit* $deck]} {
        set used $::opamp_knobs
    } elseif {[string match *power_* $deck]} {
        set used $::power_knobs
    } else {
        return [run_deck_uncached $name $deck $params $with_cells]
    }
    set levels_used {}
    foreach knob $used {
        lappend levels_used "$knob [dict get $cache_key $knob]"
    }
    set levels_used [join $levels_used {, }]
    set key [list $levels_used $deck $params]
    if {![dict exists $run_cache $key]} {
        dict set run_cache $key [run_deck_uncached $name $deck $params $with_cells]
    } else {
        puts stderr "reusing $name of $levels_used"
    }
    return [dict get $run_cache $key]
}

# Fit every knob point of one corner and write the fits as CSV
proc fit_corner {corner build} {
    global knobs levels cache_key cross_point
    set corner_dir [file join $build sweep_design $corner]
    setup_corner $corner $build $corner_dir
    prepare
    set cells [slurp [file join $corner_dir cells.spice]]
    set csv "point,knob,level,parameter,value\n"
    set done {}
    foreach knob $knobs {
        foreach level $levels($knob) {
            set point [expr {$level == 1.0 ? "base" : "${knob}_$level"}]
            if {$point in $done} {
                continue
            }
            lappend done $point
            set cache_key [dict create]
            foreach each $knobs {
                dict set cache_key $each 1.0
            }
            dict set cache_key $knob $level
            puts "fitting $corner $point"
            set params [fit_point $corner_dir $point [apply_knob $cells $knob $level]]
            dict for {name value} $params {
                append csv "$point,$knob,$level,$name,$value\n"
            }
        }
    }
    spit [file join $corner_dir fits.csv] $csv

    # fit one point of two op-amp knobs at once, to check how their changes combine
    set cross_cells $cells
    dict for {knob level} $cross_point {
        set cross_cells [apply_knob $cross_cells $knob $level]
        dict set cache_key $knob $level
    }
    puts "fitting $corner at $cross_point together"
    set params [fit_point $corner_dir cross $cross_cells]
    set csv "point,knob,level,parameter,value\n"
    dict for {name value} $params {
        append csv "cross,cross,1.0,$name,$value\n"
    }
    spit [file join $corner_dir cross.csv] $csv
    check_ripple $corner_dir
    check_margin $corner_dir
}

# Run opamp_zout at tracking bias for every pair of tail and class-AB levels, and keep its smallest margin
# The model has no loop stability, so the choice screens the op-amp's pairs on this block bench.
proc check_margin {corner_dir} {
    global env levels square_sinks
    set env(SIGNOFF_NETLIST) [file join $corner_dir schematic.spice]
    set env(SIGNOFF_DIR) $corner_dir
    set csv "tail,classab,margin_min_deg\n"
    foreach tail $levels(tail) {
        foreach classab $levels(classab) {
            set edits {}
            foreach {knob level} [list tail $tail classab $classab] {
                set sink [dict get $square_sinks $knob]
                lappend edits $sink [string map [list 10u "[format %.4g [expr {10*$level}]]u"] $sink]
            }
            set folder [file join $corner_dir zout_${tail}_$classab]
            run_folder $folder
            write_deck $folder benches/blocks/opamp_zout.sp {boost 1} 1 $edits
            puts stderr "running opamp_zout at tail $tail, classab $classab"
            if {[catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder}]} {
                error "opamp_zout at tail $tail, classab $classab failed, see [file join $folder run.log]"
            }
            set margin [smallest_margin [slurp [file join $folder run.log]]]
            puts "opamp_zout at tail $tail, classab $classab: margin_min_deg = $margin"
            append csv "$tail,$classab,$margin\n"
        }
    }
    spit [file join $corner_dir margin.csv] $csv
}

# Take the smallest of the margins that opamp_zout prints, one for each op-amp current
proc smallest_margin {log} {
    set margins [regexp -all -inline -line {^margin_deg = \S+$} $log]
    if {[llength $margins] < 5} {
        error "opamp_zout printed [llength $margins] margins, not one for each of its 5 currents"
    }
    set smallest 1e9
    foreach line $margins {
        set value [lindex $line 2]
        if {![string is double -strict $value] || $value != $value} {
            error "opamp_zout printed margin_deg = $value"
        }
        set smallest [expr {min($smallest, $value)}]
    }
    return $smallest
}

# Read the margins of one corner, as a dict of tail and class-AB level to margin
proc read_margin {path} {
    if {![file exists $path]} {
        error "no margins in $path"
    }
    set lines [lrange [split [string trim [slurp $path]] \n] 1 end]
    if {$lines eq {}} {
        error "$path holds no margins"
    }
    set margins [dict create]
    foreach line $lines {
        lassign [split $line ,] tail classab margin
        foreach number [list $tail $classab $margin] {
            if {![string is double -strict $number]} {
                error "$path has a garbled line: $line"
            }
        }
        dict set margins [format %.2f $tail] [format %.2f $classab] $margin
    }
    return $margins
}

# Keep the points whose op-amp pair holds the margin target at every corner
# Each margin set is a dict of tail and class-AB level to the smallest margin at one corner.
proc stable_results {results margin_sets target} {
    global knobs
    set tail_index [lsearch -exact $knobs tail]
    set classab_index [lsearch -exact $knobs classab]
    set kept {}
    foreach {point figures} $results {
        set tail [format %.2f [lindex $point $tail_index]]
        set classab [format %.2f [lindex $point $classab_index]]
        set stable 1
        foreach margins $margin_sets {
            if {![dict exists $margins $tail $classab]} {
                error "no margin at tail $tail, classab $classab"
            }
            if {[dict get $margins $tail $classab] < $target} {
                set stable 0
            }
        }
        if {$stable} {
            lappend kept $point $figures
        }
    }
    if {$kept eq {}} {
        error "no op-amp pair holds $target degrees of margin at every corner"
    }
    return $kept
}

# Run opamp_square at every level of the op-amp's knobs, on the schematics as the block benches are
# The bench's ideal 10 uA sinks stand in for the bias cell's mirrors, so they scale with the knob.
proc check_ripple {corner_dir} {
    global env root levels square_sinks
    set schematic ""
    foreach netlist [lsort [glob [file join $root build netlist *.spice]]] {
        append schematic [slurp $netlist] \n
    }
    spit [file join $corner_dir schematic.spice] $schematic
    set env(SIGNOFF_NETLIST) [file join $corner_dir schematic.spice]
    set env(SIGNOFF_DIR) $corner_dir
    set csv "knob,level,ripple_rms_mv,opamp_ipp_ma\n"
    dict for {knob sink} $square_sinks {
        foreach level $levels($knob) {
            set current "[format %.4g [expr {10*$level}]]u"
            set edits [list $sink [string map [list 10u $current] $sink]]
            set folder [file join $corner_dir square_${knob}_$level]
            run_folder $folder
            write_deck $folder benches/blocks/opamp_square.sp {} 1 $edits
            puts stderr "running opamp_square at $knob $level"
            if {[catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder}]} {
                error "opamp_square at $knob $level failed, see [file join $folder run.log]"
            }
            lassign [need [figures_of [slurp [file join $folder run.log]]] {ripple_rms_mv opamp_ipp_ma} opamp_square] ripple swing
            puts "opamp_square at $knob $level: ripple_rms_mv = $ripple, opamp_ipp_ma = $swing"
            append csv "$knob,$level,$ripple,$swing\n"
        }
    }
    spit [file join $corner_dir ripple.csv] $csv
}

# Read the ripple checks of one corner, as a dict of knob and level to ripple and swing
proc read_ripple {path} {
    if {![file exists $path]} {
        error "no ripple checks in $path"
    }
    set ripple [dict create]
    set lines [lrange [split [string trim [slurp $path]] \n] 1 end]
    if {$lines eq {}} {
        error "$path holds no ripple checks"
    }
    foreach line $lines {
        lassign [split $line ,] knob level value swing
        foreach number [list $level $value $swing] {
            if {![string is double -strict $number]} {
                error "$path has a garbled line: $line"
            }
        }
        dict set ripple $knob [format %.2f $level] [list $value $swing]
    }
    return $ripple
}

# Read the fits of one corner, as a dict of knob, level and parameters
proc read_fits {path} {
    if {![file exists $path]} {
        error "no fits in $path"
    }
    set fits [dict create]
    set lines [lrange [split [string trim [slurp $path]] \n] 1 end]
    if {$lines eq {}} {
        error "$path holds no fits"
    }
    foreach line $lines {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path has a garbled line: $line"
        }
        lassign $fields point knob level name value
        if {![string is double -strict $value] || ![string is double -strict $level]} {
            error "$path has a garbled line: $line"
        }
        if {$point eq "base"} {
            foreach each $::knobs {
                dict set fits $each [format %.2f 1.0] $name $value
            }
        } else {
            dict set fits $knob [format %.2f $level] $name $value
        }
    }
    return $fits
}

# Parameters of one grid point from the single-knob fits, the point being one level for each knob
proc point_params {fits point} {
    global knobs ratio_parameters
    if {[llength $point] != [llength $knobs]} {
        error "a point needs one level for each of $knobs"
    }
    set base [dict get $fits [lindex $knobs 0] [format %.2f 1.0]]
    set changes {}
    foreach knob $knobs level $point {
        set key [format %.2f $level]
        if {![dict exists $fits $knob $key]} {
            error "no fit of $knob at $level"
        }
        lappend changes [dict get $fits $knob $key]
    }
    return [combine_fits $base $changes $ratio_parameters]
}

# List every point of the grid
proc grid_points {} {
    global knobs levels
    set points {{}}
    foreach knob $knobs {
        set longer {}
        foreach point $points {
            foreach level $levels($knob) {
                lappend longer [concat $point [list $level]]
            }
        }
        set points $longer
    }
    return $points
}

# Name a point by its knobs and levels
proc point_name {point} {
    global knobs
    set words {}
    foreach knob $knobs level $point {
        lappend words "$knob $level"
    }
    return [join $words {, }]
}

# Write a model card from a parameter dict
proc card_text {params} {
    set card ".model cavity_tracker_fitted cavity_tracker_avg\n"
    dict for {name value} $params {
        append card "+ $name=[format %.6g $value]\n"
    }
    return $card
}

# Run the model at one grid point and return efficiency, tracking and switching
proc run_point {grid_dir name params {deck_params {}}} {
    global env
    set env(SIGNOFF_DIR) $grid_dir
    spit [file join $grid_dir model.spice] [card_text $params]
    return [run_model $name $deck_params]
}

# Fit the corners, two at a time, each in its own process
proc fit_all {build} {
    global corners status_polls script_path
    set script $script_path
    set waiting $corners
    set running {}
    set polls 0
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < 2 && [llength $waiting]} {
            set corner [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set log [file join $build sweep_design fit_$corner.log]
            set status [file join $build sweep_design fit_$corner.status]
            file delete $status
            exec sh -c {tclsh "$1" fit "$2" "$3" > "$4" 2>&1; echo $? > "$5"} \
                sh $script $corner $build $log $status &
            puts "started the fits at $corner, log in $log"
            lappend running $corner
        }
        after 3000
        incr polls
        if {$polls > $status_polls} {
            error "the fits at $running did not end within $status_polls polls"
        }
        foreach corner $running {
            set status [file join $build sweep_design fit_$corner.status]
            if {[file exists $status]} {
                set running [lsearch -all -inline -not -exact $running $corner]
                set code [string trim [slurp $status]]
                if {$code ne "0"} {
                    error "the fits at $corner failed, see [file join $build sweep_design fit_$corner.log]"
                }
                puts "fits at $corner done"
            }
        }
    }
}

# Run the model over the whole grid at every corner, with and without the handover
proc sweep_grid {build} {
    global corners env
    set rows {}
    foreach corner $corners {
        set fits [read_fits [file join $build sweep_design $corner fits.csv]]
        set env(SIGNOFF_HEADER) [file join $build sweep_design $corner header.spice]
        set grid_dir [file join $build sweep_design $corner grid]
        file delete -force $grid_dir
        file mkdir $grid_dir
        file copy [file join $build sweep_design $corner cavity_tracker_avg.osdi] $grid_dir
        foreach point [grid_points] {
            set params [point_params $fits $point]
            foreach diode {today handover} {
                if {$diode eq "handover"} {
                    set params [with_handover $params]
                }
                set name "[join $point _]_$diode"
                if {[catch {run_point $grid_dir $name $params} figures]} {
                    error "model at $corner, [point_name $point], $diode: $figures"
                }
                lassign $figures efficiency tracking fsw
                puts [format "model %s %s, %s: %.2f %%, %.2f mV, %.1f MHz" \
                    $corner [point_name $point] $diode $efficiency $tracking $fsw]
                lappend rows [list $corner $point $diode $efficiency $tracking $fsw]
            }
        }
    }
    return $rows
}

# Look up one grid result
proc grid_value {rows corner point diode} {
    foreach row $rows {
        lassign $row c p d efficiency tracking fsw
        if {$c eq $corner && $d eq $diode && [llength $p] == [llength $point]} {
            set same 1
            foreach a $p b $point {
                if {$a != $b} {
                    set same 0
                }
            }
            if {$same} {
                return [list $efficiency $tracking $fsw]
            }
        }
    }
    error "no grid result at $corner, [point_name $point], $diode"
}

# Collect the grid per point for choose_point
proc point_results {rows diode} {
    global corners
    set results {}
    foreach point [grid_points] {
        set figures [dict create]
        foreach corner $corners {
            dict set figures $corner [lrange [grid_value $rows $corner $point $diode] 0 1]
        }
        lappend results $point $figures
    }
    return $results
}

# Point with one knob moved from today's level
proc moved {knob level} {
    global knobs
    set point {}
    foreach each $knobs {
        lappend point [expr {$each eq $knob ? $level : 1.0}]
    }
    return $point
}

# Run the model on the fit of two op-amp knobs together, and at the same point combined
proc cross_check {build} {
    global corners knobs cross_point env
    set results [dict create]
    set point {}
    foreach knob $knobs {
        lappend point [expr {[dict exists $cross_point $knob] ? [dict get $cross_point $knob] : 1.0}]
    }
    foreach corner $corners {
        set env(SIGNOFF_HEADER) [file join $build sweep_design $corner header.spice]
        set fitted [dict get [read_fits [file join $build sweep_design $corner cross.csv]] cross [format %.2f 1.0]]
        set combined [point_params [read_fits [file join $build sweep_design $corner fits.csv]] $point]
        set grid_dir [file join $build sweep_design $corner grid]
        lassign [run_point $grid_dir cross_fitted $fitted] efficiency tracking
        puts [format "model %s at %s fitted together: %.2f %%, %.2f mV" $corner $cross_point $efficiency $tracking]
        dict set results $corner [list $fitted $combined $efficiency $tracking $point]
    }
    return $results
}

# Parameter value for the scaling table
proc table_value {fits knob level name} {
    set params [dict get $fits $knob [format %.2f $level]]
    switch -- $name {
        band { return [expr {[dict get $params i_th_hi] - [dict get $params i_th_lo]}] }
        mean { return [expr {0.5*([dict get $params i_th_hi] + [dict get $params i_th_lo])}] }
        default { return [dict get $params $name] }
    }
}

# Unit and display scale of each parameter
proc display {name value} {
    set units {iq_idle {mA 1e3} iq_track {mA 1e3} iqo_track {mA 1e3} leq_track {nH 1e9} fc_track {MHz 1e-6}
        ilim_track {mA 1e3} r_p {ohm 1} r_n {ohm 1} e_sw0 {pJ 1e12} e_sw1 {pJ/mA 1e9} t_diode {ns 1e9}
        t_diode_rise {ns 1e9} t_on {ns 1e9} t_off {ns 1e9} band {mA 1e3} mean {mA 1e3}}
    lassign [dict get $units $name] unit scale
    return [list $unit [format %.3g [expr {$value*$scale}]]]
}

# Write the record section
proc write_record {build rows chosen {shortfall ""} {cross {}}} {
    global corners levels knobs knob_devices knob_parameters targets record section_begin section_end cross_point margin_target
    set fits [dict create]
    set ripple [dict create]
    set margins [dict create]
    foreach corner $corners {
        dict set fits $corner [read_fits [file join $build sweep_design $corner fits.csv]]
        dict set ripple $corner [read_ripple [file join $build sweep_design $corner ripple.csv]]
        dict set margins $corner [read_margin [file join $build sweep_design $corner margin.csv]]
    }
    set today {}
    foreach knob $knobs {
        lappend today 1.0
    }
    set about [dict create tail "op-amp tail current (ib_amp)" classab "op-amp class-AB current (ib_ab)" \
        width "power switch width and driver taper" band "hysteresis band"]

    set text "## Design point\n\n"
    append text "The averaged model was fitted from block runs at each corner for every level of four knobs, one knob at a time, "
    append text "and run on the test envelope (a 1 MHz sine of 0.5 V amplitude about 1.5 V into 20 ohm) over the whole grid of levels. "
    append text "A point of the grid takes each parameter as the base fit plus the change that each knob's own fit makes to it, "
    append text "and the op-amp's output inductance and crossover times the ratio that each knob's fit makes. "
    append text "Each point was run twice, with the body diode as fitted and with the rising edge's diode time removed, as the closed-loop handover will do. "
    set cells [slurp [file join $build sweep_design typ cells.spice]]
    set source [expr {[string first "extracted by Magic" $cells] >= 0 ? "their merged extraction" : "their schematics"}]
    append text "This section is written by `make sweep-design` (scripts/sweep_design.tcl) from a run of [tree_name]. "
    append text "The fits took the op-amp and trim DAC from $source and every other block from its schematic. "
    append text "No point of the grid was run in the envelope bench on transistors.\n\n"

    append text "| Knob | Devices scaled | Levels, relative to today's |\n|---|---|---|\n"
    foreach knob $knobs {
        set devices {}
        foreach {cell device mode} $knob_devices($knob) {
            lappend devices "$cell $device"
        }
        append text "| [dict get $about $knob] | [join $devices {, }] | [join $levels($knob) {, }] |\n"
    }
    append text "\nThe bias cell has no tracking level of its own, so its two op-amp mirrors move the quiescent and the tracking bias together. "
    append text "The trim DAC's mirror is left as it is.\n"

    append text "\n### Parameters against each knob\n\n"
    append text "Every value below comes from the fit's own block runs with the devices scaled, not from a scaling rule. "
    append text "The tables give the typical corner. The exponent is that of a power law through the lowest and highest level, at typ and, in parentheses, at slow and fast. "
    append text "For the band knob, band is the distance between the comparator's two thresholds in op-amp current (i_th_hi - i_th_lo) and mean is their midpoint.\n"
    foreach knob $knobs {
        set low [lindex $levels($knob) 0]
        set high [lindex $levels($knob) end]
        append text "\n| $knob | Unit |"
        foreach level $levels($knob) { append text " $level |" }
        append text " Exponent |\n|---|---|"
        foreach level $levels($knob) { append text "---|" }
        append text "---|\n"
        foreach name $knob_parameters($knob) {
            set row ""
            foreach level $levels($knob) {
                lassign [display $name [table_value [dict get $fits typ] $knob $level $name]] unit shown
                append row " $shown |"
            }
            set exponents {}
            foreach corner $corners {
                set a [table_value [dict get $fits $corner] $knob $low $name]
                set b [table_value [dict get $fits $corner] $knob $high $name]
                if {[catch {scaling_exponent $low $a $high $b} exponent]} {
                    lappend exponents -
                } else {
                    lappend exponents [format %+.2f $exponent]
                }
            }
            append text "| $name | $unit |$row [lindex $exponents 0] ([lindex $exponents 1], [lindex $exponents 2]) |\n"
        }
    }

    if {[dict size $cross]} {
        append text "\nThe op-amp was also fitted with [point_name [lindex [dict get $cross typ] 4]] together. "
        append text "The table sets that fit beside the combination of the two single-knob fits.\n\n"
        append text "| Figure | typ, fitted and combined | slow, fitted and combined | fast, fitted and combined |\n|---|---|---|---|\n"
        foreach name {iq_track iqo_track leq_track fc_track} {
            append text "| $name ([lindex [display $name 1] 0]) |"
            foreach corner $corners {
                lassign [dict get $cross $corner] fitted combined
                append text " [lindex [display $name [dict get $fitted $name]] 1], [lindex [display $name [dict get $combined $name]] 1] |"
            }
            append text "\n"
        }
        foreach {label index} {"Efficiency (%)" 0 "Tracking (mV)" 1} {
            append text "| $label |"
            foreach corner $corners {
                lassign [dict get $cross $corner] fitted combined efficiency tracking point
                set value [expr {$index ? $tracking : $efficiency}]
                set grid [lindex [grid_value $rows $corner $point today] $index]
                append text [format " %.2f, %.2f |" $value $grid]
            }
            append text "\n"
        }
    }

    append text "\n### Ripple on transistors\n\n"
    append text "The block bench opamp_square drives the inductor from a 40 MHz square switch node with the op-amp at tracking bias, vout at 1.5 V and 20 ohm, "
    append text "on the op-amp's schematic with the bench's 10 uA tail or class-AB bias sink scaled to each level. "
    append text "Its ripple is set beside the model's tracking error on the test envelope with the other knobs at today's level.\n\n"
    append text "| Knob | Level | opamp_square ripple, typ, slow, fast (mV rms) | Model tracking, typ, slow, fast (mV) |\n|---|---|---|---|\n"
    foreach knob [dict keys [dict get $ripple typ]] {
        foreach level $levels($knob) {
            set measured {}
            set modelled {}
            foreach corner $corners {
                lappend measured [format %.1f [lindex [dict get $ripple $corner $knob [format %.2f $level]] 0]]
                lappend modelled [format %.1f [lindex [grid_value $rows $corner [moved $knob $level] today] 1]]
            }
            append text "| $knob | $level | [join $measured {, }] | [join $modelled {, }] |\n"
        }
    }

    append text "\n### Margin of the op-amp\n\n"
    append text "The model holds no loop stability, so every pair of tail and class-AB levels was run in the block bench opamp_zout at tracking bias, "
    append text "on the op-amp's schematic with the bench's two bias sinks scaled. "
    append text "The table gives the smallest margin of its five op-amp currents at typ, slow and fast, in degrees. "
    append text "Only pairs with at least $margin_target degrees at every corner are chosen from.\n\n"
    append text "| tail |"
    foreach level $levels(classab) { append text " classab $level |" }
    append text "\n|---|"
    foreach level $levels(classab) { append text "---|" }
    append text "\n"
    foreach tail $levels(tail) {
        append text "| $tail |"
        foreach classab $levels(classab) {
            set values {}
            foreach corner $corners {
                lappend values [format %.1f [dict get $margins $corner [format %.2f $tail] [format %.2f $classab]]]
            }
            append text " [join $values {, }] |"
        }
        append text "\n"
    }

    append text "\n### Chosen point\n\n"
    append text "The targets are an efficiency of at least [dict get $targets efficiency_typ]% at typ and [dict get $targets efficiency_every]% at every corner, "
    append text "with at most [dict get $targets tracking_every] mV of tracking error at every corner. "
    if {$shortfall eq ""} {
        append text "Among the points that meet them with the handover in place and keep the op-amp's margin, the chosen one has the most margin on tracking: "
        append text "[point_name $chosen].\n\n"
    } else {
        append text "No point of the grid that keeps the op-amp's margin meets them, even with the handover in place. "
        append text "Among those points within the tracking target at every corner, the chosen one comes nearest the efficiency targets, "
        append text "[format %.2f $shortfall] points short at its worse target: [point_name $chosen].\n\n"
    }
    append text "| Point | Body diode | Corner | Efficiency (%) | Tracking (mV) | Switching (MHz) |\n|---|---|---|---|---|---|\n"
    foreach {label point} [list today $today chosen $chosen] {
        foreach diode {today handover} {
            set diode_label [expr {$diode eq "today" ? "as fitted" : "handover"}]
            foreach corner $corners {
                lassign [grid_value $rows $corner $point $diode] efficiency tracking fsw
                append text [format "| %s | %s | %s | %.2f | %.1f | %.1f |\n" $label $diode_label $corner $efficiency $tracking $fsw]
            }
        }
    }

    set first [lindex $knobs 0]
    set second [lindex $knobs 1]
    append text "\nThe grid below is at the chosen point's other levels with the handover. Each cell gives the efficiency at typ, the lowest efficiency of the three corners "
    append text "and the highest tracking error of the three, as percent, percent and mV.\n\n"
    append text "| $first |"
    foreach level $levels($second) { append text " $second $level |" }
    append text "\n|---|"
    foreach level $levels($second) { append text "---|" }
    append text "\n"
    foreach first_level $levels($first) {
        append text "| $first_level |"
        foreach second_level $levels($second) {
            set point [lreplace $chosen 0 1 $first_level $second_level]
            set lowest 1e9
            set highest -1e9
            foreach corner $corners {
                lassign [grid_value $rows $corner $point handover] efficiency tracking
                set lowest [expr {min($lowest, $efficiency)}]
                set highest [expr {max($highest, $tracking)}]
            }
            set typical [lindex [grid_value $rows typ $point handover] 0]
            append text [format " %.1f, %.1f, %.0f |" $typical $lowest $highest]
        }
        append text "\n"
    }

    append text "\n### What each change buys\n\n"
    append text "Each row moves one knob from today's level to the chosen one, with the others at today's, and gives the change of efficiency in points. "
    append text "The handover row removes the rising edge's diode time at today's point.\n\n"
    append text "| Change | typ | slow | fast | Tracking at typ, slow, fast (mV) |\n|---|---|---|---|---|\n"
    set moves {}
    foreach knob $knobs level $chosen {
        lappend moves "[dict get $about $knob], 1.0 to $level" [concat [list [moved $knob $level]] today]
    }
    lappend moves "rising edge's handover" [list $today handover] "all of them" [list $chosen handover]
    foreach {label case} $moves {
        lassign $case point diode
        append text "| $label |"
        set tracking_values {}
        foreach corner $corners {
            lassign [grid_value $rows $corner $today today] base_efficiency
            lassign [grid_value $rows $corner $point $diode] efficiency tracking
            append text [format " %+.2f |" [expr {$efficiency - $base_efficiency}]]
            lappend tracking_values [format %.1f $tracking]
        }
        append text " [join $tracking_values {, }] |\n"
    }

    append text "\n### Devices at the chosen point\n\n"
    append text "| Cell | Today | Chosen |\n|---|---|---|\n"
    set chosen_cells $cells
    foreach knob $knobs level $chosen {
        set chosen_cells [apply_knob $chosen_cells $knob $level]
    }
    foreach knob $knobs level $chosen {
        if {$level == 1.0} {
            continue
        }
        foreach {cell device mode} $knob_devices($knob) {
            append text "| $cell | `[device_line $cells $cell $device]` | `[device_line $chosen_cells $cell $device]` |\n"
        }
    }
    write_section $record $section_begin $section_end [string trimright $text]
}

# Run only when called, not when sourced
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            fit {
                lassign [lrange $argv 1 end] corner build
                fit_corner $corner [file normalize $build]
            }
            default {
                set build [file normalize [expr {[llength $argv] ? [lindex $argv 0] : "build"}]]
                file delete -force [file join $build sweep_design]
                file mkdir [file join $build sweep_design]
                fit_all $build
                set rows [sweep_grid $build]
                set cross [cross_check $build]
                set csv "corner,[join $knobs ,],diode,efficiency_pct,tracking_mv,switching_mhz\n"
                foreach row $rows {
                    lassign $row corner point diode efficiency tracking fsw
                    append csv "$corner,[join $point ,],$diode,$efficiency,$tracking,$fsw\n"
                }
                spit [file join $build sweep_design sweep_design.csv] $csv
                set margin_sets {}
                foreach corner $corners {
                    lappend margin_sets [read_margin [file join $build sweep_design $corner margin.csv]]
                }
                set stable [stable_results [point_results $rows handover] $margin_sets $margin_target]
                set shortfall ""
                if {[catch {choose_point $stable $targets} chosen]} {
                    lassign [nearest_point $stable $targets] chosen shortfall
                    puts "no point meets the targets with the handover, the nearest is [format %.2f $shortfall] points short"
                }
                puts "chosen point: [point_name $chosen]"
                if {[catch {choose_point [stable_results [point_results $rows today] $margin_sets $margin_target] $targets} today_point]} {
                    puts "with the body diode as fitted: $today_point"
                } else {
                    puts "with the body diode as fitted the chosen point would be [point_name $today_point]"
                }
                write_record $build $rows $chosen $shortfall $cross
                puts "wrote $record and [file join $build sweep_design sweep_design.csv]"
            }
        }
    } message]} {
        puts stderr "sweep-design: $message"
        exit 1
    }
}
