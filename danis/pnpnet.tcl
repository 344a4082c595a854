# danis::pnpnet -- writes the SPICE subcircuit of a PNP array from its description (danis::pnp).
#
# Every device is its own instance of the kit's subcircuit (collector, base, emitter), never mult=:
# the kit's model ignores mult (test char-2.1), so one instance with mult=8 would carry eight times
# the current density of eight instances. The ports are E1 E8 B VSS: each collector is the
# substrate (VSS), each base is B, and a dummy's emitter is tied to B. The layout generator reads
# the same description through code of its own (danis/magic/pnp.tcl).

package require danis::pnp
package require danis::util

namespace eval ::danis::pnpnet {
    namespace export subckt write
}

# Return the subcircuit text of a checked description.
proc ::danis::pnpnet::subckt {d} {
    set d [::danis::pnp::check $d]
    set name [dict get $d name]
    set model [dict get [::danis::pnp::kitentry [dict get $d device]] model]
    set lines {}
    lappend lines "* $name: [dict get $d device], [::danis::pnp::count $d 1] : [::danis::pnp::count $d 8]\
        common centroid, [::danis::pnp::count $d D] dummies (emitter on B); collectors on the substrate"
    lappend lines "* written by danis::pnpnet from the array's description; rebuilt, not edited"
    lappend lines ".subckt $name E1 E8 B VSS"
    foreach dev [::danis::pnp::devices $d] {
        lappend lines [format "X%-6s VSS B %-3s %s" [dict get $dev inst] [dict get $dev e] $model]
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# Write dir/NAME.spice for the description file at path; return the path written.
proc ::danis::pnpnet::write {path dir} {
    set d [::danis::pnp::read $path]
    set out [file join $dir [dict get $d name].spice]
    ::danis::util::write_atomic $out [subckt $d]
    return $out
}

package provide danis::pnpnet 0.1
