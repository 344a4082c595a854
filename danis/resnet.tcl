# danis::resnet -- writes the SPICE subcircuit of a resistor from its description (danis::res).
#
# Each segment is its own instance of the kit's subcircuit (r0, r1, substrate), in series from P to
# M; the substrate terminal is VSS. The layout generator reads the same description through code of
# its own (danis/magic/res.tcl).

package require danis::res
package require danis::util

namespace eval ::danis::resnet {
    namespace export subckt write
}

proc ::danis::resnet::subckt {d} {
    set d [::danis::res::check $d]
    dict with d {}
    set model [dict get [::danis::res::kitentry $device] model]
    set lines [list "* $name: $device, $segments segments of l = $l um in series" \
        "* written by danis::resnet from the resistor's description; rebuilt, not edited" \
        ".subckt $name P M VSS"]
    for {set k 1} {$k <= $segments} {incr k} {
        set a [expr {$k == 1 ? "P" : "n[expr {$k - 1}]"}]
        set b [expr {$k == $segments ? "M" : "n$k"}]
        lappend lines "XR$k $a $b VSS $model l=$l"
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Write dir/NAME.spice for every resistor of the list at path; return the paths written.
proc ::danis::resnet::write {path dir} {
    set out {}
    foreach d [::danis::res::read_list $path] {
        set file [file join $dir [dict get $d name].spice]
        ::danis::util::write_atomic $file [subckt $d]
        lappend out $file
    }
    return $out
}

package provide danis::resnet 0.1
