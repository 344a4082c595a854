set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::trip
package require danis::util
lassign $argv trip path
::danis::util::write_atomic $path [::danis::trip::code_file [expr {round(1000 * $trip)}]]
