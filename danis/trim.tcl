# danis::trim -- the product's trim: one pass from the falling trip at the untrimmed code.

namespace eval ::danis::trim {
    namespace export code
    variable target 1600.0
    variable last 15
}

# The code for a falling trip u (mV) read at the untrimmed code c0, from the ladder's description d
# (::danis::ladder::read): c0 + sign round((1600 - u) / step), held to 0 to 15. A half step rounds
# away from zero (Tcl's round).
proc ::danis::trim::code {d u} {
    variable target
    variable last
    # a decimal number only: string is double also takes NaN, Inf, hex and spaces
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $u]} {
        error "danis: the trip \"$u\" is no number of mV"
    }
    foreach key {c0 sign step} {
        if {[catch {dict get $d $key} value]} {
            error "danis: the ladder's description has no $key"
        }
        set $key $value
    }
    set code [expr {$c0 + $sign * round(($target - $u) / $step)}]
    return [expr {max(0, min($last, $code))}]
}

package provide danis::trim 0.1
