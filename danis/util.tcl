# danis::util -- small helpers shared by the other namespaces.

namespace eval ::danis::util {
    namespace export write_atomic read_file
}

# Write text to path through a temporary name in the same folder, then rename, so that a failure
# never leaves a half-written file under the final name.
proc ::danis::util::write_atomic {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set fh [open $tmp w]
    if {[catch {puts -nonewline $fh $text; close $fh} err]} {
        catch {close $fh}
        file delete -force $tmp
        error "danis: cannot write $path: $err"
    }
    file rename -force $tmp $path
    return $path
}

proc ::danis::util::read_file {path} {
    if {![file readable $path]} {
        error "danis: cannot read $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

package provide danis::util 0.1
