# danis::datafile -- reading the description files of bor18's cells (danis::pnp, danis::res): data
# written as Tcl commands, evaluated in a safe interpreter, and the checks that every keyed
# description shares.
#
# This file is plain Tcl 8.6 with no package dependencies, so that Magic's interpreter can source it too.

namespace eval ::danis::datafile {
    namespace export text collect keys
}

# The text of the file at path; what names the file in the error of a missing one.
proc ::danis::datafile::text {path what} {
    if {![file readable $path]} {
        error "danis: cannot read the $what $path"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# The arguments of every call of command in the file at path, a list of them; what names the file
# in the error of a missing one. The file is evaluated in a safe interpreter, where command is the
# only command that it adds.
proc ::danis::datafile::collect {path command what} {
    set text [text $path $what]
    set safe [interp create -safe]
    variable collected {}
    interp alias $safe $command {} ::lappend [namespace current]::collected
    set failed [catch {$safe eval $text} err]
    interp delete $safe
    set found $collected
    set collected {}
    if {$failed} {
        error "danis: $path: $err"
    }
    return $found
}

# Check that d is a dict of exactly the given keys with a name that can be a cell's; what names the
# kind of description in the first error.
proc ::danis::datafile::keys {d keys what} {
    if {[catch {dict size $d}]} {
        error "$what must be a dict of key value pairs"
    }
    foreach key [dict keys $d] {
        if {$key ni $keys} {
            error "unknown key \"$key\" (keys: [join $keys {, }])"
        }
    }
    foreach key $keys {
        if {![dict exists $d $key]} {
            error "the key \"$key\" is missing"
        }
    }
    set name [dict get $d name]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "the name \"$name\" is no cell name"
    }
}
