# tests/all.tcl -- runs every tests/*.test, each in its own tclsh, and prints one summary.
#
#   tclsh tests/all.tcl ?-dir DIR? ?PATTERN?
#
# DIR (default: this folder) holds the test files and their misses list.
# A failing case listed in tests/misses (a line `TEST-NAME  reason`) is printed as a miss and does not
# fail the run; an unlisted failure does, and so does a listed case that now passes (the list must
# stay true), a test file that ends without tcltest's summary, and a file that ends with an error.
# The last line is `tcltest: N passed, N failed, N skipped`; misses are not counted as failures.

namespace eval ::danis::tests {
    variable here [file dirname [file normalize [info script]]]
}

# Read tests/misses: a dict of test name -> reason.
proc ::danis::tests::misses {path} {
    set listed [dict create]
    if {![file exists $path]} {
        return $listed
    }
    set fh [open $path r]
    set n 0
    while {[gets $fh line] >= 0} {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $fh
            error "tests/misses line $n has no reason: \"$line\""
        }
        dict set listed $name $reason
    }
    close $fh
    return $listed
}

# Run one test file; return a dict with passed, failed, skipped (lists of test names) and problem.
proc ::danis::tests::runfile {file} {
    set result [dict create passed {} failed {} skipped {} problem ""]
    set status [catch {exec [info nameofexecutable] $file -verbose pse 2>@1} out opts]
    foreach line [split $out \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict lappend result passed $name
        } elseif {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict lappend result failed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED:} $line -> name]} {
            dict lappend result skipped $name
        }
    }
    if {![regexp -line {^\S+:\s+Total\s+\d+\s+Passed\s+\d+\s+Skipped\s+\d+\s+Failed\s+\d+} $out]} {
        dict set result problem "[file tail $file] ended without tcltest's summary"
    } elseif {$status && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
        dict set result problem "[file tail $file] exited with status [lindex [dict get $opts -errorcode] 2]"
    }
    return [list $result $out]
}

proc ::danis::tests::main {argv} {
    variable here
    if {[lindex $argv 0] eq "-dir"} {
        set here [file normalize [lindex $argv 1]]
        set argv [lrange $argv 2 end]
    }
    set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
    if {[catch {misses [file join $here misses]} listed]} {
        puts "error: $listed"
        puts "tcltest: 0 passed, 1 failed, 0 skipped"
        return 1
    }
    set files [lsort [glob -nocomplain -directory $here $pattern]]
    set passed 0
    set failed 0
    set skipped 0
    set problems {}
    set seen {}
    set nmiss 0
    if {[llength $files] == 0} {
        lappend problems "no test file matches $pattern"
    }
    foreach file $files {
        lassign [runfile $file] result out
        set p [llength [dict get $result passed]]
        set s [llength [dict get $result skipped]]
        set f 0
        foreach name [dict get $result failed] {
            lappend seen $name
            if {[dict exists $listed $name]} {
                puts "miss: $name: [dict get $listed $name]"
                incr nmiss
            } else {
                incr f
            }
        }
        foreach name [dict get $result passed] {
            lappend seen $name
            if {[dict exists $listed $name]} {
                lappend problems "$name is listed in tests/misses but passes: remove it from the list"
            }
        }
        if {$f > 0 || [dict get $result problem] ne ""} {
            puts $out
        }
        if {[dict get $result problem] ne ""} {
            lappend problems [dict get $result problem]
        }
        puts [format "%-24s %3d passed, %d failed, %d skipped" [file tail $file] $p $f $s]
        incr passed $p
        incr failed $f
        incr skipped $s
    }
    if {$pattern eq "*.test"} {
        foreach name [dict keys $listed] {
            if {$name ni $seen} {
                lappend problems "$name is listed in tests/misses but no test of that name ran"
            }
        }
    }
    foreach problem $problems {
        puts "error: $problem"
        incr failed
    }
    puts "misses: $nmiss listed in tests/misses"
    puts "tcltest: $passed passed, $failed failed, $skipped skipped"
    return [expr {$failed > 0}]
}

exit [::danis::tests::main $argv]
