# Design point sweep

source [file join $root scripts sweep_design.tcl]

set design_tests [file join $root build tests sweep_design]
file delete -force $design_tests
file mkdir $design_tests
set cells [slurp [file join $root tests cases sweep_design_cells.spice]]

# Read w and ng of one device line
proc size_of {text cell device} {
    set line [device_line $text $cell $device]
    regexp {\mw=(\S+)} $line -> width
    regexp {\mng=(\d+)} $line -> fingers
    return [list [spice_value $width] $fingers]
}

puts "design sweep: device scaling on known netlists"
lassign [size_of [apply_knob $cells tail 0.7] bias XM2] width fingers
check scale_tail xm2_width_um [expr {$width*1e6}] 5.6 1e-6
check scale_tail xm2_fingers $fingers 2 0
lassign [size_of [apply_knob $cells tail 0.7] bias XM3] width fingers
check scale_tail class_ab_mirror_kept_um [expr {$width*1e6}] 8.0 1e-6
lassign [size_of [apply_knob $cells classab 0.4] bias XM3] width fingers
check scale_classab xm3_width_um [expr {$width*1e6}] 3.2 1e-6
lassign [size_of [apply_knob $cells classab 0.4] bias XM6] width fingers
check scale_classab dac_mirror_kept_um [expr {$width*1e6}] 8.0 1e-6
lassign [size_of [apply_knob $cells tail 0.7] comparator XM2] width fingers
check scale_tail other_cell_kept_um [expr {$width*1e6}] 10.0 1e-6
lassign [size_of [apply_knob $cells width 1.25] power_stage XMP] width fingers
check scale_width xmp_fingers $fingers 68 0
check scale_width xmp_width_um [expr {$width*1e6}] 340 1e-6
check scale_width xmp_multiplier [regexp {m=10$} [device_line [apply_knob $cells width 1.25] power_stage XMP]] 1 0
lassign [size_of [apply_knob $cells width 0.8] deadtime XMNP3] width fingers
check scale_width xmnp3_width_um [expr {$width*1e6}] 190 1e-6
lassign [size_of [apply_knob $cells band 2.0] comparator XM14] width fingers
check scale_band xm14_width_um [expr {$width*1e6}] 44.8 1e-6
lassign [size_of [apply_knob $cells band 0.5] comparator XM14] width fingers
check scale_band xm14_half_width_um [expr {$width*1e6}] 11.2 1e-6
check scale_band xm14_fingers_kept $fingers 2 0
check_error scale_missing "a device the cell does not have" {scale_device $cells bias XM9 0.7 width}
check_error scale_no_cell "a cell the netlist does not have" {apply_knob "* empty\n" band 2.0}
check_error scale_no_fingers "a device line without ng" {scale_device ".subckt bias a\nXM2 a b c c sg13_hv_nmos w=8u l=4u m=1\n.ends" bias XM2 0.7 width}
check_error scale_zero "a scale factor of zero" {scale_device $cells bias XM2 0 width}
check_error scale_garbled "a scale factor that is not a number" {scale_device $cells bias XM2 abc width}
check_error spice_value_garbled "a width with an unknown suffix" {spice_value 8x}

puts "design sweep: power-law exponents"
check exponent resistance [scaling_exponent 1.0 2.26 1.5 [expr {2.26/1.5}]] -1.0 1e-9
check exponent resistance_reversed [scaling_exponent 1.5 [expr {2.26/1.5}] 1.0 2.26] -1.0 1e-9
check exponent energy [scaling_exponent 0.8 [expr {167*0.8}] 1.5 [expr {167*1.5}]] 1.0 1e-9
check exponent square [scaling_exponent 0.5 1.0 2.0 16.0] 2.0 1e-9
check_error exponent_negative "a negative value" {scaling_exponent 0.5 -1.0 2.0 1.0}
check_error exponent_equal "two equal sizes" {scaling_exponent 1.0 1.0 1.0 2.0}

puts "design sweep: fits of single knobs combined"
set combined [combine_fits {a 1.0 b 2.0 c 3.0} {{a 3.0 b 2.0 c 3.5} {a 1.0 b 5.0 c 3.5}}]
check combine a [dict get $combined a] 3.0 1e-12
check combine b [dict get $combined b] 5.0 1e-12
check combine c_from_both [dict get $combined c] 4.0 1e-12
set combined [combine_fits {l 10.0 i 4.0} {{l 20.0 i 3.0} {l 15.0 i 2.0}} {l}]
check combine ratio_product [dict get $combined l] 30.0 1e-12
check combine sum_beside_ratio [dict get $combined i] 1.0 1e-12
check_error combine_ratio_zero "a ratio parameter of zero" {combine_fits {l 10.0} {{l 0.0}} {l}}
check_error combine_unknown "a parameter the base fit has not" {combine_fits {a 1.0} {{b 2.0}}}
set fits [read_fits [file join $root tests cases sweep_design_fits.csv]]
set params [point_params $fits {0.8 0.4 1.5 1.25}]
check point_params leq_track_nh [expr {[dict get $params leq_track]*1e9}] 30.0 1e-6
check point_params iq_track_ma [expr {[dict get $params iq_track]*1e3}] 3.2 1e-6
check point_params r_p_ohm [dict get $params r_p] 1.3333 1e-6
check point_params t_on_ns [expr {[dict get $params t_on]*1e9}] 7.5 1e-6
set params [point_params $fits {1.0 1.0 1.0 1.0}]
check point_params base_t_on_ns [expr {[dict get $params t_on]*1e9}] 6.0 1e-6
check_error point_params_missing "a level that was not fitted" {point_params $fits {0.6 1.0 1.0 1.0}}
check_error point_params_short "a point without a level for each knob" {point_params $fits {0.8 1.0 1.0}}
check grid_points count [llength [grid_points]] [expr {[llength $levels(tail)]*[llength $levels(classab)]*[llength $levels(width)]*[llength $levels(band)]}] 0
check grid_points first [expr {[lindex [grid_points] 0] eq [list [lindex $levels(tail) 0] [lindex $levels(classab) 0] [lindex $levels(width) 0] [lindex $levels(band) 0]]}] 1 0
check_error read_fits_missing "a missing fits file" {read_fits [file join $design_tests none.csv]}
spit [file join $design_tests garbled.csv] "point,knob,level,parameter,value\nbase,bias,1.0,r_p\n"
check_error read_fits_garbled "a fits line with a field missing" {read_fits [file join $design_tests garbled.csv]}
spit [file join $design_tests text.csv] "point,knob,level,parameter,value\nbase,bias,1.0,r_p,two\n"
check_error read_fits_text "a fitted value that is not a number" {read_fits [file join $design_tests text.csv]}

puts "design sweep: rising edge's diode removed"
set handover [with_handover {t_diode 1.34e-9 t_diode_rise 0.99e-9 v_diode 1.25}]
check handover t_diode_ns [expr {[dict get $handover t_diode]*1e9}] 0.35 1e-9
check handover t_diode_rise_ns [dict get $handover t_diode_rise] 0 0
check handover v_diode [dict get $handover v_diode] 1.25 0
check_error handover_missing "a fit without the rising edge's time" {with_handover {t_diode 1e-9}}
check_error handover_above "a rising edge's time above the whole" {with_handover {t_diode 1e-9 t_diode_rise 2e-9}}

puts "design sweep: choice of the point"
set targets_test {efficiency_typ 71 efficiency_every 69 tracking_every 40}
set near {typ {72.0 30.0} slow {73.0 28.0} fast {70.0 38.0}}
set far {typ {71.5 25.0} slow {72.0 22.0} fast {69.5 33.0}}
check choose far_first [expr {[choose_point [list A $far B $near] $targets_test] eq "A"}] 1 0
check choose far_second [expr {[choose_point [list B $near A $far] $targets_test] eq "A"}] 1 0
set low_typ {typ {70.9 20.0} slow {75.0 18.0} fast {72.0 25.0}}
check choose typ_target [expr {[choose_point [list C $low_typ B $near] $targets_test] eq "B"}] 1 0
set low_fast {typ {75.0 20.0} slow {75.0 18.0} fast {68.9 25.0}}
check choose every_corner_target [expr {[choose_point [list D $low_fast B $near] $targets_test] eq "B"}] 1 0
set high_tracking {typ {75.0 20.0} slow {75.0 18.0} fast {72.0 40.5}}
check choose tracking_target [expr {[choose_point [list E $high_tracking B $near] $targets_test] eq "B"}] 1 0
set same_tracking {typ {73.0 25.0} slow {73.0 22.0} fast {70.5 33.0}}
check choose tie_on_efficiency [expr {[choose_point [list A $far F $same_tracking] $targets_test] eq "F"}] 1 0
check_error choose_none "no point that meets the targets" {choose_point [list C $low_typ D $low_fast] $targets_test}
check_error choose_garbled "a point with a figure missing" {choose_point [list G {typ {72.0} slow {73.0 28.0}}] $targets_test}
check_error choose_nan "a point with an efficiency that is not a number" {choose_point [list G {typ {NaN 28.0} slow {73.0 28.0}}] $targets_test}
check_error choose_no_typ "a point without the typical corner" {choose_point [list H {slow {73.0 28.0} fast {70.0 30.0}}] $targets_test}

puts "design sweep: record section between its markers"
set fresh [file join $design_tests fresh.md]
write_section $fresh "<!-- sweep begin -->" "<!-- sweep end -->" "new sweep text"
set text [slurp $fresh]
check section_fresh losses_markers [regexp {<!-- losses begin -->\n<!-- losses end -->} $text] 1 0
check section_fresh sweep_text [regexp {<!-- sweep begin -->\nnew sweep text\n<!-- sweep end -->} $text] 1 0
set kept [file join $design_tests kept.md]
file copy -force [file join $root tests cases sweep_design_losses.md] $kept
write_section $kept "<!-- sweep begin -->" "<!-- sweep end -->" "first"
write_section $kept "<!-- sweep begin -->" "<!-- sweep end -->" "second"
set text [slurp $kept]
set case [slurp [file join $root tests cases sweep_design_losses.md]]
check section_kept outside_unchanged [expr {[string map [list "\nsecond\n" "\nan old sweep section\n"] $text] eq $case}] 1 0
check section_kept old_text_gone [expr {[string first "first" $text] < 0 && [string first "old sweep" $text] < 0}] 1 0
set broken [file join $design_tests broken.md]
spit $broken "# Losses\n\n<!-- sweep begin -->\ntext\n"
check_error section_no_end "a section without its end marker" {write_section $broken "<!-- sweep begin -->" "<!-- sweep end -->" x}
spit $broken "<!-- sweep end -->\n<!-- sweep begin -->\n"
check_error section_reversed "markers in the wrong order" {write_section $broken "<!-- sweep begin -->" "<!-- sweep end -->" x}
spit $broken "<!-- sweep begin -->\n<!-- sweep end -->\n<!-- sweep begin -->\n<!-- sweep end -->\n"
check_error section_twice "a section written twice" {write_section $broken "<!-- sweep begin -->" "<!-- sweep end -->" x}

puts "design sweep: model card of one point, resistive losses only"
array set env [list SIGNOFF_DIR $design_tests SIGNOFF_HEADER [file join $design_tests header.spice] \
    SIGNOFF_NETLIST "" SIGNOFF_CORNER typ SIGNOFF_VDD 3.3 SIGNOFF_VDIG 1.2]
spit [file join $design_tests header.spice] ".param vdd=3.3 vdig=1.2\n"
compile_model
set lossless {l_ind 1e-6 r_ind 1.571 c_out 5e-12 r_fb 1e12 r_env 1e12 iq_idle 0 iq_track 0 iqo_idle 1e-9 iqo_track 1e-9
    i_bias 0 fc_idle 100e6 fc_track 200e6 leq_idle 20e-9 leq_track 10e-9 ilim_idle 0.1 ilim_track 0.1 r_p 0 r_n 0
    e_sw0 0 e_sw1 0 v_diode 0 t_diode 0 t_diode_rise 0 i_th_hi 1e-6 i_th_lo -1e-6 t_on 0 t_off 0 v_th 0.6}
set grid_dir $design_tests
set first [run_point $grid_dir lossless $lossless {amplitude 0}]
check card_lossless efficiency_pct [lindex $first 0] 92.61 0.2
dict set lossless r_p 1.571
dict set lossless r_n 1.571
set second [run_point $grid_dir switches $lossless {amplitude 0}]
check card_switches efficiency_pct [lindex $second 0] 86.3 0.4
dict set lossless r_q 1.0
check_error card_unknown "a card with an unknown parameter" {run_point $grid_dir unknown $lossless {amplitude 0}}

puts "design sweep: ripple checks read back"
spit [file join $design_tests ripple.csv] "knob,level,ripple_rms_mv,opamp_ipp_ma\ntail,0.8,32.9,18.2\nclassab,0.8,29.4,18.6\n"
set ripple [read_ripple [file join $design_tests ripple.csv]]
check read_ripple tail_0.8 [lindex [dict get $ripple tail 0.80] 0] 32.9 1e-9
check read_ripple classab_0.8 [lindex [dict get $ripple classab 0.80] 0] 29.4 1e-9
check read_ripple swing [lindex [dict get $ripple classab 0.80] 1] 18.6 1e-9
spit [file join $design_tests ripple_garbled.csv] "knob,level,ripple_rms_mv,opamp_ipp_ma\ntail,0.8,,18.2\n"
check_error read_ripple_garbled "a ripple line with its value missing" {read_ripple [file join $design_tests ripple_garbled.csv]}
check_error read_ripple_missing "a missing ripple file" {read_ripple [file join $design_tests none.csv]}

puts "design sweep: record written from made-up fits and grid"
set record_build [file join $design_tests record_build]
set base_fit {iq_idle 1.8e-3 iq_track 4.9e-3 iqo_track 1.64e-3 leq_track 15.5e-9 fc_track 832e6 ilim_track 0.1
    r_p 2.26 r_n 1.62 e_sw0 167e-12 e_sw1 1.06e-9 t_diode 1.34e-9 t_diode_rise 0.99e-9 t_on 5.88e-9 t_off 4.79e-9
    i_th_hi 3.64e-3 i_th_lo -2.05e-3}
set rows {}
foreach corner $corners {
    set folder [file join $record_build sweep_design $corner]
    file mkdir $folder
    file copy -force [file join $root tests cases sweep_design_cells.spice] [file join $folder cells.spice]
    set csv "point,knob,level,parameter,value\n"
    foreach knob $knobs {
        foreach level $levels($knob) {
            set point [expr {$level == 1.0 ? "base" : "${knob}_$level"}]
            set fit $base_fit
            switch -- $knob {
                classab { dict set fit leq_track [expr {15.5e-9/$level}] }
                width {
                    dict set fit r_p [expr {2.26/$level}]
                    dict set fit e_sw0 [expr {167e-12*$level}]
                }
                band { dict set fit i_th_hi [expr {3.64e-3*$level}] }
            }
            dict for {name value} $fit {
                append csv "$point,$knob,$level,$name,$value\n"
            }
        }
    }
    spit [file join $folder fits.csv] $csv
    set ripple_csv "knob,level,ripple_rms_mv,opamp_ipp_ma\n"
    foreach knob {tail classab} {
        foreach level $levels($knob) {
            append ripple_csv "$knob,$level,[expr {27.4/$level}],18.0\n"
        }
    }
    spit [file join $folder ripple.csv] $ripple_csv
    set margin_csv "tail,classab,margin_min_deg\n"
    foreach tail $levels(tail) {
        foreach classab $levels(classab) {
            append margin_csv "$tail,$classab,[expr {50 + 10*$classab}]\n"
        }
    }
    spit [file join $folder margin.csv] $margin_csv
    foreach point [grid_points] {
        lassign $point tail classab width band
        foreach diode {today handover} {
            set efficiency [expr {70 + 5*(1 - $classab) + 2*($width - 1) + ($diode eq "handover") - ($corner eq "fast")*1.5}]
            set tracking [expr {25/pow($classab, 1.5) + ($corner eq "fast")*5}]
            lappend rows [list $corner $point $diode $efficiency $tracking 30.0]
        }
    }
}
set chosen [choose_point [point_results $rows handover] $targets]
check record_choice chosen [expr {$chosen eq {0.8 1.0 1.5 0.75}}] 1 0
set chosen {1.0 0.8 1.5 0.75}
set kept_record $record
set record [file join $design_tests record.md]
write_record $record_build $rows $chosen
set record_text [slurp $record]
set record $kept_record
check record r_p_exponent [regexp {\| r_p \| ohm \|[^\n]*\| -1\.00 \(-1\.00, -1\.00\) \|} $record_text] 1 0
check record e_sw0_exponent [regexp {\| e_sw0 \| pJ \|[^\n]*\| \+1\.00 \(} $record_text] 1 0
check record chosen_switch [regexp {`XMP sw gp vdd vdd sg13_hv_pmos w=405u l=0.5u ng=81 m=10`} $record_text] 1 0
check record chosen_class_ab [regexp {`XM3 ib_ab iref vss vss sg13_hv_nmos w=6.4u l=4u ng=2 m=1`} $record_text] 1 0
check record chosen_band [regexp {`XM14 hs nb vss vss sg13_hv_nmos w=16.8u l=1u ng=2 m=1`} $record_text] 1 0
check record tail_unchanged [regexp {`XM2 ib_amp} $record_text] 0 0
check record width_gain [regexp {\| power switch width and driver taper, 1.0 to 1.5 \| \+1.00 \| \+1.00 \| \+1.00 \|} $record_text] 1 0
check record class_ab_gain [regexp {\| op-amp class-AB current \(ib_ab\), 1.0 to 0.8 \| \+1.00 \| \+1.00 \| \+1.00 \|} $record_text] 1 0
check record ripple_row [regexp {\| classab \| 0.8 \| 34.2, 34.2, 34.2 \|} $record_text] 1 0
check record margin_row [regexp {\| 0.8 \| 54.0, 54.0, 54.0 \| 56.0, 56.0, 56.0 \|} $record_text] 1 0
check record markers [regexp {<!-- losses begin -->.*<!-- sweep begin -->\n## Design point.*\n<!-- sweep end -->} $record_text] 1 0

puts "design sweep: point nearest the targets when none meets them"
set short_typ {typ {70.0 30.0} slow {71.0 25.0} fast {69.5 35.0}}
set short_fast {typ {71.5 30.0} slow {71.0 25.0} fast {67.0 35.0}}
set untracked {typ {75.0 45.0} slow {75.0 40.0} fast {74.0 41.0}}
lassign [nearest_point [list A $short_typ B $short_fast C $untracked] $targets_test] point shortfall
check nearest first_order [expr {$point eq "A"}] 1 0
check nearest shortfall_pp $shortfall 1.0 1e-9
lassign [nearest_point [list C $untracked B $short_fast A $short_typ] $targets_test] point shortfall
check nearest second_order [expr {$point eq "A"}] 1 0
check_error nearest_untracked "no point within the tracking target" {nearest_point [list C $untracked] $targets_test}
check_error nearest_garbled "a point with a figure missing" {nearest_point [list G {typ {72.0 abc}}] $targets_test}

puts "design sweep: op-amp margin screen"
set zout_log "margin_deg = 6.5e+01\nmargin_deg = 55.3\nmargin_deg = 73.0\nmargin_deg = 54.7\nmargin_deg = 79.0\n"
check smallest_margin margin_deg [smallest_margin $zout_log] 54.7 1e-9
check smallest_margin reversed_deg [smallest_margin "margin_deg = 54.7\nmargin_deg = 6.5e+01\nmargin_deg = 55.3\nmargin_deg = 73.0\nmargin_deg = 79.0\n"] 54.7 1e-9
check_error smallest_margin_short "a log with two margins" {smallest_margin "margin_deg = 60\nmargin_deg = 61\n"}
check_error smallest_margin_garbled "a log with a margin that is not a number" {smallest_margin [string map {54.7 abc} $zout_log]}
spit [file join $design_tests margin.csv] "tail,classab,margin_min_deg\n1.0,0.4,54.7\n1.0,1.0,64.8\n"
set margin_a [read_margin [file join $design_tests margin.csv]]
spit [file join $design_tests margin_b.csv] "tail,classab,margin_min_deg\n1.0,0.4,56.0\n1.0,1.0,63.0\n"
set margin_b [read_margin [file join $design_tests margin_b.csv]]
set pair_results [list {1.0 0.4 1.0 1.0} {typ {71.0 30.0}} {1.0 1.0 1.0 1.0} {typ {68.0 25.0}}]
set kept [stable_results $pair_results [list $margin_a $margin_b] 55]
check stable_results kept_count [expr {[llength $kept]/2}] 1 0
check stable_results kept_point [expr {[lindex $kept 0] eq {1.0 1.0 1.0 1.0}}] 1 0
set kept [stable_results $pair_results [list $margin_b $margin_a] 55]
check stable_results reversed_point [expr {[lindex $kept 0] eq {1.0 1.0 1.0 1.0}}] 1 0
check_error stable_results_none "no pair above the target" {stable_results $pair_results [list $margin_a] 70}
check_error stable_results_missing "a pair without a margin" {stable_results [list {0.8 0.4 1.0 1.0} {typ {71.0 30.0}}] [list $margin_a] 55}
spit [file join $design_tests margin_garbled.csv] "tail,classab,margin_min_deg\n1.0,0.4,\n"
check_error read_margin_garbled "a margin line with its value missing" {read_margin [file join $design_tests margin_garbled.csv]}
