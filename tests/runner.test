# Tests of tests/all.tcl, the runner: misses, unlisted failures, stale listings and crashed files.
# Each case builds a folder of test files from tests/cases/runner and runs the runner on it.
source [file join [file dirname [info script]] setup.tcl]

# Lay out a folder with the given test files (from tests/cases/runner) and misses text; run the runner.
proc run_runner {name files misses} {
    set dir [scratch runner-$name]
    foreach {from to} $files {
        file copy [file join $::cases runner $from] [file join $dir $to]
    }
    if {$misses ne ""} {
        danis::util::write_atomic [file join $dir misses] $misses
    }
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] -dir $dir 2>@1} out]
    # Tcl appends this line to the output of a child that exits non-zero.
    set lines [lsearch -all -inline -exact -not [split [string trim $out] \n] "child process exited abnormally"]
    return [list $status [lindex $lines end] $out]
}

test runner-1.1 {an unlisted failure fails the run} -body {
    lrange [run_runner unlisted {one.test one.test} ""] 0 1
} -result {1 {tcltest: 1 passed, 1 failed, 0 skipped}}
test runner-1.2 {a listed failure is a miss and does not fail the run} -body {
    lassign [run_runner listed {one.test one.test} "bad-1  a known miss\n"] status last out
    list $status $last [string match {*miss: bad-1: a known miss*} $out]
} -result {0 {tcltest: 1 passed, 0 failed, 0 skipped} 1}
test runner-1.3 {a listed case that passes fails the run} -body {
    lassign [run_runner stale {one.test one.test} "bad-1  a known miss\ngood-1  listed by mistake\n"] status last out
    list $status [string match {*good-1 is listed in tests/misses but passes*} $out]
} -result {1 1}
test runner-1.4 {a file that crashes fails the run} -body {
    lassign [run_runner crash {crash.tcl crash.test} ""] status last out
    list $status [string match {*crash.test ended without tcltest's summary*} $out]
} -result {1 1}
test runner-1.5 {a misses line without a reason fails the run} -body {
    lassign [run_runner noreason {one.test one.test} "bad-1\n"] status last out
    list $status [string match {*has no reason*} $out]
} -result {1 1}
test runner-1.6 {a listed name that no test has fails the run} -body {
    lassign [run_runner ghost {one.test one.test} "bad-1  a known miss\nghost-1  gone\n"] status last out
    list $status [string match {*ghost-1 is listed in tests/misses but no test of that name ran*} $out]
} -result {1 1}
test runner-1.7 {a folder with no test file fails the run} -body {
    lrange [run_runner empty {} ""] 0 1
} -result {1 {tcltest: 0 passed, 1 failed, 0 skipped}}

cleanupTests
