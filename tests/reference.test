# Tests of tools/extract_reference_tables.tcl and of the fixture it made from the reference document.
source [file join [file dirname [info script]] setup.tcl]

set fixture [file join $::root tests fixtures reference_tables.tsv]
proc extract {text out} {
    set status [catch {exec [info nameofexecutable] [file join $::root tools extract_reference_tables.tcl] \
        $text $out 2>@1} msg]
    return [list $status $msg]
}

test reference-1.1 {the fixture holds the 135 numbers of Tables I to V} -body {
    llength [dict get [danis::table::read $fixture {table key group column}] rows]
} -result 135
test reference-1.2 {the fixture's header says how it was made} -body {
    lindex [dict get [danis::table::read $fixture {table key group column}] comments] 1
} -match glob -result {extracted from the document's text by tools/extract_reference_tables.tcl*}
test reference-1.3 {Table II's mirror matching at N = 8 sits under its group} -body {
    foreach row [dict get [danis::table::read $fixture {table key group column}] rows] {
        lassign $row table key group column value
        if {$table eq "II" && $key eq "N=8" && $column eq "% matching"} {
            return [list $group $value]
        }
    }
} -result {{Current mirror} 99.780}
test reference-1.4 {a table whose value is a word fails and writes no file} -setup {
    set dir [scratch reference]
} -body {
    set out [file join $dir tables.tsv]
    lassign [extract [file join $::cases reference_snippet.txt] $out] status msg
    list $status [string match {*TABLE V: "one" is not a number*} $msg] [file exists $out]
} -result {1 1 0}
test reference-1.5 {a missing text fails} -setup {
    set dir [scratch reference-missing]
} -body {
    lassign [extract [file join $::cases no_such_text.txt] [file join $dir tables.tsv]] status msg
    list $status [file exists [file join $dir tables.tsv]]
} -result {1 0}

cleanupTests
