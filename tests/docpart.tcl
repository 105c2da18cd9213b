# Generated parts of documents

source [file join $root scripts docpart.tcl]
source [file join $root scripts model.tcl]
set docpart_cases [file join $root tests cases docpart]
set docpart_work [file join $root build tests docpart]
file delete -force $docpart_work
file mkdir $docpart_work

puts "generated part between its marker lines"
set doc [file join $docpart_work doc.md]
file copy -force [file join $docpart_cases doc.md] $doc
write_between $doc "<!-- part begin -->" "<!-- part end -->" {"" "First line." "Second line." ""}
set want "# Document\n\nText above the part.\n\n<!-- part begin -->\n\nFirst line.\nSecond line.\n\n<!-- part end -->\n\nText below the part.\n"
check docpart_between whole_document [expr {[slurp $doc] eq $want}] 1 0
write_between $doc "<!-- part begin -->" "<!-- part end -->" {"Only line."}
set want "# Document\n\nText above the part.\n\n<!-- part begin -->\nOnly line.\n<!-- part end -->\n\nText below the part.\n"
check docpart_between written_again [expr {[slurp $doc] eq $want}] 1 0

puts "generated part with a marker missing, out of order, twice or inside a line"
set broken [file join $docpart_work broken.md]
foreach {name what text} {
    docpart_no_end "a document without its end marker" "<!-- part begin -->\ntext\n"
    docpart_no_begin "a document without its begin marker" "text\n<!-- part end -->\n"
    docpart_reversed "markers in the wrong order" "<!-- part end -->\ntext\n<!-- part begin -->\n"
    docpart_twice "markers twice" "<!-- part begin -->\n<!-- part end -->\n<!-- part begin -->\n<!-- part end -->\n"
    docpart_inline "a begin marker inside a line" "text <!-- part begin -->\n<!-- part end -->\n"
} {
    spit $broken $text
    check_error $name $what {write_between $broken "<!-- part begin -->" "<!-- part end -->" {new}}
    check $name document_untouched [expr {[slurp $broken] eq $text}] 1 0
}
check_error docpart_no_document "a document that does not exist" \
    {write_between [file join $docpart_work absent.md] "<!-- part begin -->" "<!-- part end -->" {new}}

puts "generated record with the findings of the old one kept"
set record [file join $docpart_work record.md]
file copy -force [file join $docpart_cases record.md] $record
write_keeping_findings $record "# Record\n\nNew generated text.\n"
set want "# Record\n\nNew generated text.\n\n## Findings\n\nA finding kept by hand.\n"
check docpart_findings kept_below [expr {[slurp $record] eq $want}] 1 0
write_keeping_findings $record "# Record\n\nNewer generated text.\n"
check docpart_findings kept_twice [expr {[slurp $record] eq [string map {New Newer} $want]}] 1 0
set fresh [file join $docpart_work fresh.md]
write_keeping_findings $fresh "# Record\n\nFirst generated text.\n"
check docpart_findings fresh_record [expr {[slurp $fresh] eq "# Record\n\nFirst generated text.\n"}] 1 0
check_error docpart_findings_generated "a generated part with a findings heading of its own" \
    {write_keeping_findings $record "# Record\n\n## Findings\n\nGenerated.\n"}
check docpart_findings record_untouched [expr {[slurp $record] eq [string map {New Newer} $want]}] 1 0
