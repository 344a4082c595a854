# danis::table -- the tab-separated tables that DANIS writes and reads.
#
# A table is: comment lines starting with "# " (what it is, how it was made, its units), one line of
# column names, one line a row, and a last line "# end: N rows". A reader refuses a table without
# that last line (cut short), with a row of the wrong length, or with a value that should be a number
# and is not, naming the file and the line.

namespace eval ::danis::table {
    namespace export format read
}

# Compose a table's text from comment lines, column names and rows.
proc ::danis::table::format {comments columns rows} {
    set lines {}
    foreach comment $comments {
        lappend lines "# $comment"
    }
    lappend lines [join $columns \t]
    foreach row $rows {
        if {[llength $row] != [llength $columns]} {
            error "danis: a row of [llength $row] values for [llength $columns] columns: $row"
        }
        lappend lines [join $row \t]
    }
    lappend lines "# end: [llength $rows] rows"
    return [join $lines \n]\n
}

# Read a table. text lists the columns that hold words, not numbers. Returns a dict with comments,
# columns and rows (each row a list in the columns' order).
proc ::danis::table::read {path {text {}}} {
    if {![file readable $path]} {
        error "danis: the table $path is missing"
    }
    set fh [open $path r]
    set lines [split [string trimright [::read $fh] \n] \n]
    close $fh
    set comments {}
    set columns {}
    set rows {}
    set end -1
    set number 0
    foreach line $lines {
        incr number
        if {$end >= 0} {
            error "danis: $path line $number comes after the end line"
        }
        if {[regexp {^# end: (\d+) rows$} $line -> end]} {
            continue
        }
        if {[string match "#*" $line]} {
            if {[llength $columns] == 0} {
                lappend comments [string range $line 2 end]
                continue
            }
            error "danis: $path line $number: a comment among the rows"
        }
        set fields [split $line \t]
        if {[llength $columns] == 0} {
            set columns $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "danis: $path line $number has [llength $fields] values, not [llength $columns]"
        }
        foreach column $columns value $fields {
            if {$column ni $text && ![string is double -strict $value]} {
                error "danis: $path line $number: $column = \"$value\" is not a number"
            }
        }
        lappend rows $fields
    }
    if {[llength $columns] == 0} {
        error "danis: $path has no column line"
    }
    if {$end < 0} {
        error "danis: $path has no end line: the table is cut short"
    }
    if {$end != [llength $rows]} {
        error "danis: $path says $end rows and holds [llength $rows]"
    }
    return [dict create comments $comments columns $columns rows $rows]
}

package provide danis::table 0.1
