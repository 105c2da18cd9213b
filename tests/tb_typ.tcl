# Envelope bench messages at typ

# Run the message filter on a made-up bench output that ends with an exit code
proc tb_typ_run {cells case {code 0}} {
    global root
    set output_file [file join $root tests cases tb_typ $case]
    set status [catch {exec tclsh [file join $root scripts tb_typ.tcl] $cells \
        sh -c {cat "$1"; exit "$2"} sh $output_file $code 2>@1} output]
    return [list $status $output]
}

puts "tb-typ messages from a bench output with one extracted cell"
lassign [tb_typ_run "opamp trim_dac" sim_extracted.txt] status output
set want [join {
    "running envelope at typ in build/runs/envelope_typ"
    "opamp from its extracted layout, build/merged/opamp.spice"
    "trim_dac from its schematic"
    "efficiency_pct = 6.791e+01"
    "tracking_mv = 2.51e+01"
    "switcher_share_pct = 63.1"
    "switching_mhz = 31.2"
    "cal_cycles = 26"
    "trim_code = 45"
    "warning: a line that is not a figure"
} \n]
check tb_typ exit_status $status 0 0
check tb_typ messages [expr {$output eq $want}] 1 0

puts "tb-typ messages with the cells named in the other order"
lassign [tb_typ_run "trim_dac opamp" sim_extracted.txt] status output
check tb_typ_order cell_lines [string match "*\ntrim_dac from its schematic\nopamp from its extracted layout, build/merged/opamp.spice\n*" $output] 1 0

puts "tb-typ messages from a failed, an empty or a garbled bench output"
lassign [tb_typ_run "opamp trim_dac" sim_extracted.txt 1] status output
check tb_typ_failed exit_status $status 1 0
check tb_typ_failed reason [string match "*the envelope bench failed*" $output] 1 0
lassign [tb_typ_run "opamp trim_dac" sim_no_figures.txt] status output
check tb_typ_no_figures exit_status $status 1 0
check tb_typ_no_figures other_figure_dropped [string match "*vgs_p_peak_v*" $output] 0 0
lassign [tb_typ_run "opamp trim_dac" sim_garbled.txt] status output
check tb_typ_garbled exit_status $status 1 0
set status [catch {exec tclsh [file join $root scripts tb_typ.tcl] "opamp trim_dac" 2>@1} output]
check tb_typ_no_command exit_status $status 1 0
