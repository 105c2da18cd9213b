#!/usr/bin/env tclsh
# Averaged model fit and comparison

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

# Read a required environment variable
proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set"
    }
    return $env($name)
}

# Read a whole file
proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Write a whole file
proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Replace the values of .param assignments in a deck
proc set_params {text params} {
    foreach {name value} $params {
        set pattern "(?n)(^\\.param.*\[ \\t\])$name=\[^ \\t\]+"
        if {![regexp $pattern $text]} {
            error "no .param $name in the deck"
        }
        regsub $pattern $text "\\1$name=$value" text
    }
    return $text
}

# Take every "name = number" line of a log
proc figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^([a-z_0-9]+) *= *([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)$} [string trim $line] -> key value]} {
            dict set figures $key $value
        }
    }
    return $figures
}

# Return the figures that a run must have printed
proc need {figures names where} {
    set values {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where printed no $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || $value ne $value} {
            error "$where printed $name = $value"
        }
        lappend values $value
    }
    return $values
}

# Make a run folder with the kit's init file and the model's compiled form
proc run_folder {folder} {
    global pdk_root root
    file delete -force $folder
    file mkdir $folder
    set init [slurp [file join $pdk_root ihp-sg13g2 libs.tech ngspice .spiceinit]]
    set init [string map [list {$PDK_ROOT/$PDK} [file join $pdk_root ihp-sg13g2] {$PDK_ROOT} $pdk_root] $init]
    append init "\nset num_threads=1\n"
    if {[file exists [file join [file dirname $folder] cavity_tracker_avg.osdi]]} {
        append init "osdi [file join [file dirname $folder] cavity_tracker_avg.osdi]\n"
    }
    spit [file join $folder .spiceinit] $init
}

# Write a bench deck into a run folder, with the corner's header and cells
# Each edit is a piece of text that the deck must hold and its replacement.
proc write_deck {folder deck params {with_cells 1} {edits {}}} {
    global root
    set text [set_params [slurp [file join $root $deck]] $params]
    foreach {from to} $edits {
        if {[string first $from $text] < 0} {
            error "$deck has no \"$from\""
        }
        set text [string map [list $from $to] $text]
    }
    set title [lindex [split $text \n] 0]
    set body [join [lrange [split $text \n] 1 end] \n]
    set body [string map [list {$ROOT} $root] $body]
    set head "$title\n.include [setting SIGNOFF_HEADER]\n"
    if {$with_cells} {
        append head ".include [setting SIGNOFF_NETLIST]\n"
    }
    spit [file join $folder deck.sp] "$head$body"
    if {[regexp -line {^\.include model\.spice$} $body]} {
        file copy [file join [setting SIGNOFF_DIR] model.spice] [file join $folder model.spice]
    }
}

# Run a bench deck with the corner's header and cells, and return its figures
proc run_deck {name deck params {with_cells 1}} {
    set folder [file join [setting SIGNOFF_DIR] $name]
    run_folder $folder
    write_deck $folder $deck $params $with_cells
    puts stderr "running $name"
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp > run.log 2>&1} sh $folder}]
    set log [slurp [file join $folder run.log]]
    if {$status} {
        error "$name: ngspice failed, see [file join $folder run.log]"
    }
    if {[regexp -line {^Error.*$} $log line] || [regexp -line {^.*failed!$} $log line]
            || [regexp -line {^unrecognized parameter.*$} $log line]} {
        error "$name: $line"
    }
    return [figures_of $log]
}

# Compile the model once for this run folder
proc compile_model {} {
    global root
    set base [setting SIGNOFF_DIR]
    file mkdir $base
    exec openvaf [file join $root model cavity_tracker_avg.va] -o [file join $base cavity_tracker_avg.osdi] 2>@1
}

# Solve the class-AB law i/2 + sqrt(i^2/4 + c^2) for c, from the supply at -i, 0 and +i
proc class_ab_quiescent {iq sink source current} {
    set half [expr {0.5*($sink + $source) - $iq}]
    if {$half <= 0 || $half >= 0.5*$current} {
        error "supply currents $sink, $iq and $source mA do not fit a class-AB stage"
    }
    set quiescent [expr {(0.25*$current*$current - $half*$half)/(2*$half)}]
    if {$quiescent <= 0 || $quiescent > $iq} {
        error "class-AB quiescent current $quiescent mA is outside 0 to $iq mA"
    }
    return $quiescent
}

# Take the body-diode drop from the energy of the edges that conduct
# Times are in ns per cycle, the energy in pJ per cycle and the current in mA. With neither edge conducting,
# the drop multiplies a zero time in both of the model's diode terms, so it is returned as zero.
proc diode_drop {falling rising energy current} {
    foreach value [list $falling $rising $energy $current] {
        if {![string is double -strict $value]} {
            error "diode figure $value is not a number"
        }
    }
    if {$falling < 0 || $rising < 0 || $energy < 0} {
        error "negative diode time or energy: falling $falling ns, rising $rising ns, $energy pJ"
    }
    set conduction [expr {$falling + $rising}]
    if {$conduction == 0} {
        if {$energy > 0} {
            error "diode energy $energy pJ with no conduction time"
        }
        return 0.0
    }
    if {$current <= 0} {
        error "diode conduction at an inductor current of $current mA"
    }
    return [expr {$energy/($conduction*$current)}]
}

# Fit every parameter from the block runs
proc fit {} {
    set vdd [setting SIGNOFF_VDD]

    # op-amp at both bias levels, and the sense path at tracking bias
    set level(0) [run_deck opamp_idle benches/model/opamp_fit.sp {boost 0}]
    set level(1) [run_deck opamp_track benches/model/opamp_fit.sp {boost 1}]
    set names {iq_ma iq_sink_ma iq_source_ma leq_nh fc_mhz ilim_src_ma ilim_snk_ma}
    lassign [need $level(0) $names opamp_idle] iq0 sink0 source0 leq0 fc0 src0 snk0
    lassign [need $level(1) $names opamp_track] iq1 sink1 source1 leq1 fc1 src1 snk1
    set iqo0 [class_ab_quiescent $iq0 $sink0 $source0 10]
    set iqo1 [class_ab_quiescent $iq1 $sink1 $source1 10]
    lassign [need $level(1) {isense_ma icmp_ma iref_ma r_fb_ohm r_env_ohm} opamp_track] \
        isense icmp iref r_fb r_env
    lassign [need $level(1) {i_th_hi_ma i_th_lo_ma delay_rise_ns delay_fall_ns} opamp_track] \
        th_hi th_lo sense_rise sense_fall

    # power stage on resistance
    lassign [need [run_deck power_ron benches/model/power_ron.sp {}] {r_p_ohm r_n_ohm} power_ron] r_p r_n

    # power stage switching energy at a low and a high inductor current
    # Each point's ramp brings the inductor current near its final value, about 30 or 127 mA, before the fit window.
    set power_names {loss_pj cond_pj diode_ns diode_rise_ns diode_pj il_ma delay_rise_ns delay_fall_ns}
    lassign [need [run_deck power_low benches/model/power_fit.sp {voffset 0.25 ramp 60.4n}] $power_names power_low] \
        loss_a cond_a diode_ns_a diode_rise_a diode_pj_a il_a rise_a fall_a
    lassign [need [run_deck power_high benches/model/power_fit.sp {voffset 0.6 ramp 134n}] $power_names power_high] \
        loss_b cond_b diode_ns_b diode_rise_b diode_pj_b il_b rise_b fall_b
    if {abs($il_b - $il_a) < 20} {
        error "power runs at $il_a and $il_b mA are too close for a slope"
    }
    set sw_a [expr {$loss_a - $cond_a - $diode_pj_a}]
    set sw_b [expr {$loss_b - $cond_b - $diode_pj_b}]
    set e_sw1 [expr {($sw_b - $sw_a)/($il_b - $il_a)*1e-12*1e3}]
    set e_sw0 [expr {$sw_a*1e-12 - $e_sw1*$il_a*1e-3}]
    # The fit bench's diode time counts both edges, of which the rising edge's share is split off.
    set v_diode [diode_drop [expr {$diode_ns_b - $diode_rise_b}] $diode_rise_b $diode_pj_b $il_b]

    # loop delays, sense path plus buffer and power stage
    set t_on [expr {($sense_rise + 0.5*($rise_a + $rise_b))*1e-9}]
    set t_off [expr {($sense_fall + 0.5*($fall_a + $fall_b))*1e-9}]

    set params [list \
        iq_idle [expr {$iq0*1e-3}] A "op-amp and trim DAC supply, quiescent bias" \
        iq_track [expr {$iq1*1e-3}] A "op-amp and trim DAC supply, tracking bias" \
        iqo_idle [expr {$iqo0*1e-3}] A "class-AB output quiescent current, quiescent bias" \
        iqo_track [expr {$iqo1*1e-3}] A "class-AB output quiescent current, tracking bias" \
        fc_idle [expr {$fc0*1e6}] Hz "loop crossover, quiescent bias" \
        fc_track [expr {$fc1*1e6}] Hz "loop crossover, tracking bias" \
        leq_idle [expr {$leq0*1e-9}] H "output inductance at 25 MHz, quiescent bias" \
        leq_track [expr {$leq1*1e-9}] H "output inductance at 25 MHz, tracking bias" \
        ilim_idle [expr {min($src0, $snk0)*1e-3}] A "output current limit, quiescent bias" \
        ilim_track [expr {min($src1, $snk1)*1e-3}] A "output current limit, tracking bias" \
        i_bias [expr {($isense + $icmp + $iref)*1e-3}] A "sense, comparator and reference currents" \
        r_fb $r_fb ohm "output divider" \
        r_env $r_env ohm "envelope divider" \
        r_p $r_p ohm "PMOS on resistance" \
        r_n $r_n ohm "NMOS on resistance" \
        e_sw0 $e_sw0 J "switching energy per cycle at zero current" \
        e_sw1 $e_sw1 J/A "switching energy per cycle per A of inductor current" \
        v_diode $v_diode V "body-diode drop" \
        t_diode [expr {$diode_ns_b*1e-9}] s "body-diode conduction per cycle" \
        t_diode_rise [expr {$diode_rise_b*1e-9}] s "body-diode conduction before the PMOS turns on" \
        i_th_hi [expr {$th_hi*1e-3}] A "op-amp current that turns the PMOS on" \
        i_th_lo [expr {$th_lo*1e-3}] A "op-amp current that turns the PMOS off" \
        t_on $t_on s "delay from the upper threshold to sw rising" \
        t_off $t_off s "delay from the lower threshold to sw falling" \
        v_th [expr {0.5*[setting SIGNOFF_VDIG]}] V "en_sw threshold"]

    # write the model card and the parameter table
    set base [setting SIGNOFF_DIR]
    set card ".model cavity_tracker_fitted cavity_tracker_avg\n"
    set table "parameter,value,unit,source\n"
    foreach {name value unit about} $params {
        append card "+ $name=[format %.6g $value]\n"
        append table "$name,[format %.6g $value],$unit,$about\n"
    }
    spit [file join $base model.spice] $card
    spit [file join $base params.csv] $table
    foreach {name value unit about} $params {
        puts "parameter $name: [format %.6g $value] $unit, $about"
    }
    return $params
}

# Run the fitted model on the envelope and return its figures
proc run_model {name params} {
    set base [setting SIGNOFF_DIR]
    set folder [file join $base $name]
    set figures [run_deck $name benches/model/model_envelope.sp $params 0]
    return [lrange [need $figures {efficiency_pct tracking_mv switching_mhz} $name] 0 end]
}

# Difference of the model's efficiency from the transistors', in points
proc model_error {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value] || $value <= 0 || $value > 100} {
            error "efficiency $value is not a percentage"
        }
    }
    return [expr {abs($model - $transistors)}]
}

# Tell whether the netlist holds the extracted op-amp
proc opamp_source {} {
    set text [slurp [setting SIGNOFF_NETLIST]]
    if {[string first "extracted by Magic" $text] >= 0} {
        return "extracted layout"
    }
    return "schematic"
}

# Write a corner's header and cells for runs outside the sign-off tool
# The drawn cells are taken from their merged extraction when it is newer than their schematic.
proc setup_corner {corner build {folder ""}} {
    global env root pdk_root
    if {$folder eq ""} {
        set folder [file join $build model $corner]
    }
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    set header [slurp [file join $root benches corners $corner.spice]]
    set header [string map [list @PDK_ROOT@ $pdk_root @MISMATCH@ "" @SEED@ 1] $header]
    spit [file join $folder header.spice] $header
    if {![regexp -line {^\.param vdd=([0-9.]+) vdig=([0-9.]+)} $header -> vdd vdig]} {
        error "benches/corners/$corner.spice sets no vdd and vdig"
    }
    set cells ""
    set sources {}
    foreach netlist [lsort [glob -nocomplain [file join $build netlist *.spice]]] {
        set cell [file rootname [file tail $netlist]]
        set extracted [file join $root build merged $cell.spice]
        set schematic [file join $root cells $cell.sch]
        if {[file exists $extracted] && [file mtime $extracted] > [file mtime $schematic]
                && [file mtime $extracted] > [file mtime [file join $root scripts opamp_layout.tcl]]} {
            set netlist $extracted
            lappend sources "$cell extracted"
        }
        append cells [slurp $netlist] \n
    }
    if {$cells eq ""} {
        error "no netlists in [file join $build netlist], run make netlist"
    }
    spit [file join $folder cells.spice] $cells
    puts stderr "corner $corner in $folder[expr {[llength $sources] ? ", [join $sources {, }]" : ""}]"
    array set env [list SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] SIGNOFF_CORNER $corner SIGNOFF_VDD $vdd SIGNOFF_VDIG $vdig]
}

# Prepare the model's run folders
proc prepare {} {
    set base [setting SIGNOFF_DIR]
    file mkdir $base
    compile_model
}

# Run only when called, not when sourced
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set action [lindex $argv 0]
    if {[catch {
        switch -- $action {
            fit {
                lassign [lrange $argv 1 end] corner build
                setup_corner $corner $build
                prepare
                fit
                lassign [run_model model_envelope {}] efficiency tracking fsw
                puts "efficiency_model_pct = [format %.3f $efficiency]"
                puts "tracking_model_mv = [format %.2f $tracking]"
                puts "switching_model_mhz = [format %.2f $fsw]"
            }
            bench {
                prepare
                fit
                lassign [run_model model_envelope {}] eff_model tracking_model fsw_model
                set figures [run_deck transistors benches/envelope.sp {}]
                lassign [need $figures {efficiency_pct tracking_mv switching_mhz} transistors] eff_tr tracking_tr fsw_tr
                puts "source: model fitted from block runs at [setting SIGNOFF_CORNER]; transistors with the op-amp and trim DAC from their [opamp_source]"
                puts "efficiency_model_pct = [format %.3f $eff_model]"
                puts "efficiency_transistor_pct = [format %.3f $eff_tr]"
                puts "tracking_model_mv = [format %.2f $tracking_model]"
                puts "tracking_transistor_mv = [format %.2f $tracking_tr]"
                puts "switching_model_mhz = [format %.2f $fsw_model]"
                puts "switching_transistor_mhz = [format %.2f $fsw_tr]"
                puts "model_error_pp = [format %.3f [model_error $eff_model $eff_tr]]"
            }
            default {
                error "usage: model.tcl fit CORNER BUILD | bench"
            }
        }
    } message]} {
        puts stderr "model: $message"
        exit 1
    }
}
