# Generated parts of documents

# Write a file through a temporary copy
proc replace_file {path text} {
    set temporary "$path.tmp"
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

# Replace the lines between two marker lines of a document
# The markers stay, and each must stand on a line of its own, once, the begin marker first.
proc write_between {doc begin end part} {
    if {![file exists $doc]} {
        error "no document $doc"
    }
    set handle [open $doc]
    set lines [split [read $handle] \n]
    close $handle
    set start [lsearch -exact $lines $begin]
    set stop [lsearch -exact $lines $end]
    if {$start < 0 || $stop < $start} {
        error "$doc lacks the lines '$begin' and '$end' in that order"
    }
    if {[lsearch -exact -start [expr {$start + 1}] $lines $begin] >= 0
            || [lsearch -exact -start [expr {$stop + 1}] $lines $end] >= 0} {
        error "$doc holds the lines '$begin' and '$end' more than once"
    }
    set lines [concat [lrange $lines 0 $start] $part [lrange $lines $stop end]]
    replace_file $doc [join $lines \n]
}

# Write a generated record, with the findings of the record it replaces below it
# The findings run from the first "## Findings" of the old record to its end, so the generated text must not hold one.
proc write_keeping_findings {path text {marker "## Findings"}} {
    if {[string first $marker $text] >= 0} {
        error "the generated part of $path holds '$marker' itself"
    }
    set kept {}
    if {[file exists $path]} {
        set handle [open $path]
        set old [read $handle]
        close $handle
        set start [string first $marker $old]
        if {$start >= 0} {
            set kept [string trimright [string range $old $start end]]
        }
    }
    if {$kept ne {}} {
        append text "\n$kept\n"
    }
    replace_file $path $text
}
