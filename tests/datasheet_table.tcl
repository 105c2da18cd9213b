#!/usr/bin/env tclsh
# Datasheet table on known figures

# Run alone, or sourced by tests/run.tcl with its counters
set datasheet_alone [expr {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]}]
if {$datasheet_alone} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set passed 0
    set failed 0
}

# Compare one string with its known answer
proc datasheet_check {what got want} {
    global passed failed
    if {$got eq $want} {
        puts "pass datasheet: $what = $got"
        incr passed
    } else {
        puts "FAIL datasheet: $what = '$got', expected '$want'"
        incr failed
    }
}

# Run the generator on a fresh copy of the document, and return its exit status and the document
proc datasheet_run {folder run pairs} {
    global root
    file delete -force $folder
    file mkdir $folder
    set doc [file join $folder datasheet.md]
    file copy [file join $root tests cases datasheet datasheet.md] $doc
    set status [catch {exec tclsh [file join $root scripts datasheet_table.tcl] $run $doc {*}$pairs 2>@1} output]
    set handle [open $doc]
    set text [read $handle]
    close $handle
    return [list $status $text $output]
}

# Read the generated rows into a dict keyed by row word and corner
proc datasheet_cells {text} {
    set cells [dict create]
    set label {}
    foreach line [split $text \n] {
        set fields [split $line |]
        if {[llength $fields] != 8} continue
        set fields [lmap field [lrange $fields 1 6] {string trim $field}]
        lassign $fields row corner limit figure margin source
        if {$row eq "Row"} continue
        if {$row ne ""} {set label [lindex [split $row] 0]}
        dict set cells "$label $corner" [list $limit $figure $margin $source]
    }
    return $cells
}

# Expect one row at one corner
proc datasheet_expect {cells key limit figure margin source} {
    if {![dict exists $cells $key]} {
        datasheet_check "line of $key" missing present
        return
    }
    lassign [dict get $cells $key] got_limit got_figure got_margin got_source
    datasheet_check "$key limit" $got_limit $limit
    datasheet_check "$key figure" $got_figure $figure
    datasheet_check "$key margin" $got_margin $margin
    datasheet_check "$key source" $got_source $source
}

set cases [file join $root tests cases datasheet]
set work [file join $root build tests datasheet]
set pairs [list [file join $cases limits.toml] [file join $cases values.csv] \
    [file join $cases trim.toml] [file join $cases trim_values.csv]]
set original [file join $cases datasheet.md]
set handle [open $original]
set untouched [read $handle]
close $handle
set transistors "transistors, op-amp and trim DAC extracted"

puts "datasheet table from known figures"
lassign [datasheet_run [file join $work known] "test run of known figures" $pairs] status text output
datasheet_check "exit status" $status 0
datasheet_check "run named" [regexp {\nFigures from test run of known figures\.\n} $text] 1
datasheet_check "text kept above" [string match "*Text above the rows.*" $text] 1
datasheet_check "text kept below" [string match "*Text below the rows.\n" $text] 1
datasheet_check "old table gone" [string match "*An old table.*" $text] 0
datasheet_check "slow corner" [regexp {\| slow \| ss \| 3.0 \| -20 \| wcs \|} $text] 1
set cells [datasheet_cells $text]

puts "datasheet table: min and max rows, margin signs"
datasheet_expect $cells "Efficiency typ" "at least 55" 60 +5 $transistors
datasheet_expect $cells "Efficiency slow" "at least 55" 54 -1 $transistors
datasheet_expect $cells "Efficiency fast" "at least 55" "not measured" "" $transistors
datasheet_expect $cells "Tracking typ" "at most 50" 52 -2 $transistors
datasheet_expect $cells "Tracking slow" "at most 50" 20 +30 $transistors
datasheet_expect $cells "Tracking fast" "at most 50" 45.5 +4.5 $transistors

puts "datasheet table: worst sample in both orders"
datasheet_expect $cells "Offset typ" "at most 1.5" "1.2, worst of 3 values" +0.3 $transistors
datasheet_expect $cells "Offset slow" "at most 1.5" "1.7, worst of 3 values" -0.2 $transistors
datasheet_check "offset has no fast line" [dict exists $cells "Offset fast"] 0
datasheet_expect $cells "Margin typ" "at least 50" "60, worst of 2 values" +10 $transistors
datasheet_expect $cells "Margin slow" "at least 50" "60, worst of 2 values" +10 $transistors
datasheet_expect $cells "Margin fast" "at least 50" "45, 1 of 2 samples" -5 $transistors

puts "datasheet table: printed rows, logic, model and drawn block"
datasheet_expect $cells "Untrimmed typ" "printed, no limit, stretch" "6.25, worst of 3 values" "" $transistors
datasheet_expect $cells "Failures typ" "at most 0" 0 0 Icarus
datasheet_expect $cells "Agreement typ" "at most 3" "not measured" "" "model against transistors"
datasheet_expect $cells "Agreement fast" "at most 3" "not measured" "" "model against transistors"
datasheet_expect $cells "Trim typ" "at least 20" 23.25 +3.25 "extracted layout"

# Expect the generator to fail, name the culprit where a pattern is given, and leave the document
proc datasheet_expect_failure {what folder pairs {named ""}} {
    global untouched
    lassign [datasheet_run $folder "test run" $pairs] status text output
    datasheet_check "$what exit" [expr {$status != 0}] 1
    if {$named ne ""} {
        datasheet_check "$what named" [string match $named $output] 1
    }
    datasheet_check "$what leaves the document" [expr {$text eq $untouched}] 1
}

puts "datasheet table: a missing values file must fail"
datasheet_expect_failure "missing file" [file join $work missing] \
    [list [file join $cases limits.toml] [file join $work no_values.csv]] "*no_values.csv*"

puts "datasheet table: a garbled line must fail"
datasheet_expect_failure "garbled line" [file join $work garbled] \
    [list [file join $cases limits.toml] [file join $cases values_garbled.csv]] "*values_garbled.csv:3:*"

# Write a values file with one changed line
proc datasheet_variant {folder name line} {
    global cases
    file mkdir $folder
    set path [file join $folder $name]
    set handle [open [file join $cases values.csv]]
    set text [read $handle]
    close $handle
    set handle [open $path w]
    puts -nonewline $handle [string map [list "tracking,typ,52,mV,schematic" $line] $text]
    close $handle
    return $path
}

puts "datasheet table: a value, unit or corner that does not fit must fail"
set variants {
    not_a_number "tracking,typ,fifty,mV,schematic"
    wrong_unit "tracking,typ,0.052,V,schematic"
    unknown_corner "tracking,hot,52,mV,schematic"
    unknown_row "tracking_typo,typ,52,mV,schematic"
}
foreach {name line} $variants {
    set path [datasheet_variant [file join $work variants] $name.csv $line]
    datasheet_expect_failure $name [file join $work $name] [list [file join $cases limits.toml] $path]
}

puts "datasheet table: a configuration that includes the limits and adds a row"
set here [pwd]
cd $root
lassign [datasheet_run [file join $work project] "test run of a project configuration" \
    [list [file join $cases project.toml] [file join $cases project_values.csv]]] status text output
datasheet_check "project exit status" $status 0
set cells [datasheet_cells $text]
datasheet_expect $cells "Efficiency typ" "at least 55" 60 +5 $transistors
datasheet_expect $cells "Gate typ" "at most 0.4" 0.15 +0.25 $transistors
datasheet_expect $cells "Gate slow" "at most 0.4" 0.45 -0.05 $transistors

puts "datasheet table: an included file that is not there must fail"
datasheet_expect_failure "absent include" [file join $work absent_include] \
    [list [file join $cases project_absent.toml] [file join $cases project_values.csv]] "*absent.toml*"
cd $here

puts "datasheet table: a document without markers must fail"
set folder [file join $work no_markers]
file delete -force $folder
file mkdir $folder
set doc [file join $folder datasheet.md]
set handle [open $doc w]
puts $handle "# Datasheet without markers"
close $handle
set status [catch {exec tclsh [file join $root scripts datasheet_table.tcl] "test run" $doc {*}$pairs 2>@1} output]
datasheet_check "no markers exit" [expr {$status != 0}] 1

if {$datasheet_alone} {
    puts "$passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
