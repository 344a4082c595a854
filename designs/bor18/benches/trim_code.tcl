# The product's trim for a falling trip read in a bench run: writes the code file that the run sources.
#   tclsh trim_code.tcl TRIP_V PATH
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::trim
package require danis::trip
package require danis::util

lassign $argv trip path
if {[catch {
    if {![string is double -strict $trip]} {
        error "the trip \"$trip\" is no number of V"
    }
    set ladder [::danis::ladder::read [file join $root designs bor18 trim.tcl]]
    set code [::danis::trim::code $ladder [expr {1000 * $trip}]]
    ::danis::util::write_atomic $path [::danis::trip::code_file $code]
} err]} {
    puts stderr "trim_code: $err"
    exit 1
}
