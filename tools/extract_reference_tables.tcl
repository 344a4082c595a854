# tools/extract_reference_tables.tcl -- extracts Tables I to V of the reference document from its text.
#
#   tclsh tools/extract_reference_tables.tcl TEXT OUT
#
# TEXT is the conversion of "Analysis of the Implications of Stacked Devices in Nano-Scale Technologies
# for Analog Applications" (Lomeli-Illescas, Solis-Bustos, Rayas-Sanchez), whose tables are lines of
# tab-separated fields. OUT gets one row a published number: table, key (the row's stack, and width for
# Table I), group (the column group, where the table has one), column (the column's heading as printed)
# and value. Run by `make fixtures`, a developer's target; CI reads the committed OUT only.

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] danis]
package require danis::table

namespace eval ::danis::reference {
    # The tables, each with the number of leading fields that name a row.
    variable tables {
        I   2
        II  1
        III 1
        IV  1
        V   1
    }
}

# The lines of one table: from its caption to the first line that is not part of it.
proc ::danis::reference::lines_of {text numeral} {
    set lines [split $text \n]
    set start [lsearch -regexp $lines "^TABLE $numeral\\. "]
    if {$start < 0} {
        error "danis: the text has no TABLE $numeral"
    }
    set out {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string trim $line] eq ""} {
            if {[llength $out] > 0} break
            continue
        }
        if {[string first \t $line] < 0} break
        lappend out $line
    }
    if {[llength $out] < 2} {
        error "danis: TABLE $numeral has no rows in the text"
    }
    return $out
}

# Rows of one table: {key group column value}.
proc ::danis::reference::rows_of {text numeral keys} {
    set lines [lines_of $text $numeral]
    # A data line starts with a number; the lines before the first are headings: one line of
    # column names, or a line of groups over a line of column names.
    set first [lsearch -regexp $lines {^[0-9]}]
    set headings [lrange $lines 0 [expr {$first - 1}]]
    if {[llength $headings] == 1} {
        set names [split [lindex $headings 0] \t]
        set groups [lrepeat [llength $names] ""]
    } elseif {[llength $headings] == 2} {
        # The group line names the row's own fields too; the line below it names the rest.
        set top [split [lindex $headings 0] \t]
        set below [split [lindex $headings 1] \t]
        set names [concat [lrange $top 0 [expr {$keys - 1}]] [lrange $below $keys end]]
        set groups [spans $top]
    } else {
        error "danis: TABLE $numeral has [llength $headings] heading lines"
    }
    set rows {}
    foreach line [lrange $lines $first end] {
        set fields [split $line \t]
        if {[llength $fields] != [llength $names]} {
            error "danis: TABLE $numeral line \"$line\" has [llength $fields] fields, not [llength $names]"
        }
        set key [join [lmap name [lrange $names 0 [expr {$keys - 1}]] v [lrange $fields 0 [expr {$keys - 1}]] {
            expr {$keys == 2 && [string match Width* $name] ? "W=$v" : "N=$v"}
        }] " "]
        for {set i $keys} {$i < [llength $names]} {incr i} {
            set value [lindex $fields $i]
            if {![string is double -strict $value]} {
                error "danis: TABLE $numeral: \"$value\" is not a number"
            }
            lappend rows [list $numeral $key [lindex $groups $i] [lindex $names $i] $value]
        }
    }
    return $rows
}

# Column groups from a group heading line: a name stands over its own field and the empty ones after it.
proc ::danis::reference::spans {fields} {
    set out {}
    set current ""
    set i 0
    foreach field $fields {
        if {$i > 0 && [string trim $field] ne ""} {
            set current [string trim $field]
        }
        lappend out [expr {$i == 0 ? "" : $current}]
        incr i
    }
    return $out
}

proc ::danis::reference::main {argv} {
    variable tables
    lassign $argv textfile outfile
    if {[llength $argv] != 2} {
        error "usage: tclsh tools/extract_reference_tables.tcl TEXT OUT"
    }
    set fh [open $textfile r]
    set text [read $fh]
    close $fh
    set rows {}
    dict for {numeral keys} $tables {
        lappend rows {*}[rows_of $text $numeral $keys]
    }
    set comments [list \
        "Tables I to V of the reference document (Analysis of the Implications of Stacked Devices in Nano-Scale Technologies for Analog Applications), one row a published number" \
        "extracted from the document's text by tools/extract_reference_tables.tcl (make fixtures); generated, not edited" \
        "key: the row (N = stack devices, W = width in Wmin for Table I); group: the column group; column: the heading as printed"]
    set fh [open $outfile.tmp w]
    puts -nonewline $fh [::danis::table::format $comments {table key group column value} $rows]
    close $fh
    file rename -force $outfile.tmp $outfile
    puts "extract: [llength $rows] numbers written to $outfile"
}

if {[catch {::danis::reference::main $argv} err]} {
    puts stderr $err
    exit 1
}
