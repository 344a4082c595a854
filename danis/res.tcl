# danis::res -- the description of a poly resistor, shared by its netlist writer and its layout
# generator.
#
# A resistor is a number of equal straight segments of one kit device, in series: the netlist holds
# each segment as its own instance, and the layout draws them side by side, joined end to end by
# metal 1 (a serpentine of straight bodies). A description is a dict with the keys
#   name      the cell's name
#   device    res_xhigh_po_0p35, res_xhigh_po_0p69 or res_xhigh_po_1p41
#   segments  the number of segments, 1 to 64
#   l         each segment's length as the model takes it, um (the drawn body is l - 0.16 um)
# The cell's ports are P (the first segment's free end), M (the last segment's free end) and VSS (the
# substrate, tapped beside the segments).
#
# This file is plain Tcl 8.6 with no package dependencies, so that Magic's interpreter can source it too.

source [file join [file dirname [file normalize [info script]]] datafile.tcl]

namespace eval ::danis::res {
    namespace export read_list check
    # Kit devices: the subcircuit, and the body's drawn width in um.
    variable kit {
        res_xhigh_po_0p35 {model sky130_fd_pr__res_xhigh_po_0p35 w 0.35}
        res_xhigh_po_0p69 {model sky130_fd_pr__res_xhigh_po_0p69 w 0.69}
        res_xhigh_po_1p41 {model sky130_fd_pr__res_xhigh_po_1p41 w 1.41}
    }
    variable keys {name device segments l}
    variable maxsegments 64
    # The model's length over the drawn body, um (the extraction's l = l + 0.16).
    variable lend 0.16
}

# Read a file of `resistor {key value ...}` lines; return the checked descriptions.
proc ::danis::res::read_list {path} {
    set found [::danis::datafile::collect $path resistor "resistor list"]
    if {[llength $found] == 0} {
        error "danis: $path lists no resistor"
    }
    set out {}
    set names {}
    foreach d $found {
        if {[catch {check $d} c]} {
            error "danis: $path: $c"
        }
        if {[dict get $c name] in $names} {
            error "danis: $path: resistor [dict get $c name] is listed twice"
        }
        lappend names [dict get $c name]
        lappend out $c
    }
    return $out
}

# Return the checked description, or raise an error that names what is wrong.
proc ::danis::res::check {d} {
    variable keys
    variable kit
    variable maxsegments
    variable lend
    ::danis::datafile::keys $d $keys "a resistor"
    dict with d {}
    if {![dict exists $kit $device]} {
        error "$name: no resistor device \"$device\" (devices: [join [dict keys $kit] {, }])"
    }
    if {![string is integer -strict $segments] || $segments < 1 || $segments > $maxsegments} {
        error "$name: segments = \"$segments\" is not a whole number from 1 to $maxsegments"
    }
    if {![string is double -strict $l] || $l < 2.0 + $lend} {
        error "$name: l = \"$l\" is no length of at least [expr {2.0 + $lend}] um"
    }
    # The drawn body lies on the 5 nm grid.
    set steps [expr {($l - $lend) * 200.0}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$name: l - $lend = [expr {$l - $lend}] um is off the 5 nm grid"
    }
    return $d
}

# The kit's entry of a device: model, w.
proc ::danis::res::kitentry {device} {
    variable kit
    return [dict get $kit $device]
}

package provide danis::res 0.1
