# Tests that the generated docs are current: docs/characterisation.md equals what `danis char-report`
# makes from the tables just built (build/char), but for the line that names the run.
source [file join [file dirname [info script]] setup.tcl]

proc without_run {text} {
    return [join [lsearch -all -inline -not [split $text \n] "*made by `danis char*"] \n]
}

test docs-1.1 {docs/characterisation.md is what the current tables give} -setup {
    set dir [scratch docs]
} -body {
    lassign [run_danis char-report [file join $::root build char] $dir 0] status out
    if {$status} {error $out}
    set fresh [without_run [danis::util::read_file [file join $dir characterisation.md]]]
    set committed [without_run [danis::util::read_file [file join $::root docs characterisation.md]]]
    expr {$fresh eq $committed ? "equal" : "differs: run `make char-report` and commit docs/"}
} -result equal
test docs-1.2 {the report fails on a missing table} -setup {
    set dir [scratch docs-missing]
} -body {
    lassign [run_danis char-report [file join $dir none] $dir 0] status out
    list $status [string match {*is missing*} $out] [file exists [file join $dir characterisation.md]]
} -result {1 1 0}

cleanupTests
