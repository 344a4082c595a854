# danis::worst -- the worst corner of a figure.
#
# A figure's sense says which way is better: "higher" (a current the source must reach, an output
# resistance) or "lower" (an error, a leakage). Given the figure's value at each corner, pick returns
# the worst corner and its value: the least value where higher is better, the greatest where lower is.
# Ties go to the corner listed first. A corner without a value, or with a value that is not a finite
# number (NaN too), is an error: a corner that was not measured is never taken as met.

namespace eval ::danis::worst {
    namespace export pick
}

# values: a dict corner -> value, in corner order. corners (optional): the corners that must be there.
proc ::danis::worst::pick {sense values {corners {}}} {
    if {$sense ni {higher lower}} {
        error "danis: a figure's sense is higher or lower (which way is better), not \"$sense\""
    }
    if {[catch {dict size $values} size] || $size == 0} {
        error "danis: no corner values to pick the worst from"
    }
    foreach corner $corners {
        if {![dict exists $values $corner]} {
            error "danis: corner $corner has no value"
        }
    }
    set worst {}
    dict for {corner value} $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            error "danis: corner $corner has no numeric value (\"$value\")"
        }
        if {[llength $worst] == 0} {
            set worst [list $corner $value]
            continue
        }
        set current [lindex $worst 1]
        if {($sense eq "higher" && $value < $current) || ($sense eq "lower" && $value > $current)} {
            set worst [list $corner $value]
        }
    }
    return $worst
}

package provide danis::worst 0.1
