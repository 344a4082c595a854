# tests/setup.tcl -- sourced by every tests/*.test: paths, the package, and a scratch folder.
package require tcltest 2.5
namespace import ::tcltest::*

set ::root [file dirname [file dirname [file normalize [info script]]]]
set ::cases [file join $::root tests cases]
set ::danis [file join $::root bin danis]
lappend auto_path [file join $::root danis]
package require danis

# A fresh scratch folder under build/tests for one test file.
proc scratch {name} {
    set dir [file join $::root build tests $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# Files below a folder, for "writes no file" checks.
proc files_in {dir} {
    set out {}
    foreach path [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $path]} {
            lappend out {*}[files_in $path]
        } else {
            lappend out $path
        }
    }
    return [lsort $out]
}

# Run bin/danis; return {status output}.
proc run_danis {args} {
    set status [catch {exec [info nameofexecutable] $::danis {*}$args 2>@1} out]
    return [list $status $out]
}
