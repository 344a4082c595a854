# danis::util -- small helpers shared by the other namespaces.

namespace eval ::danis::util {
    namespace export write_atomic read_file made_by
    variable here [file dirname [file normalize [info script]]]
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

# The line that says how a generated file was made: the command and the commit of the checkout
# (with a note where tracked files differ from it) and the date.
proc ::danis::util::made_by {command} {
    variable here
    set root [file dirname $here]
    set commit "unknown (no git checkout)"
    catch {
        set commit [string trim [exec git -C $root rev-parse --short=12 HEAD 2>/dev/null]]
        if {[string trim [exec git -C $root status --porcelain --untracked-files=no 2>/dev/null]] ne ""} {
            append commit " with uncommitted changes"
        }
    }
    return "made by `$command` at commit $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
}

package provide danis::util 0.1
