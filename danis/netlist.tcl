# danis::netlist -- writes the SPICE subcircuit of a stack cell from its description (danis::desc).
#
# A device of F fingers is F instances of the finger width, and M copies of the stack are separate
# instances with their own internal nodes: never m= or nf=, so that the netlist is what the
# characterisation simulated and what the layout holds. Device 1 sits at the source S, device N at
# the drain D; internal node ni joins devices i and i+1 (n1 .. nN-1, as the layout labels them).

package require danis::desc
package require danis::util

namespace eval ::danis::netlist {
    namespace export subckt write
}

# Return the subcircuit text of one cell.
proc ::danis::netlist::subckt {params} {
    set p [::danis::desc::normalize $params]
    set name [::danis::desc::cellname $p]
    dict with p {}
    set model [::danis::desc::kitdevice $device]
    set wum [::danis::desc::width_um $p]
    set lum [format %g $lunit]
    set lines {}
    lappend lines "* $name: $device stack, topology $topology, N = $n, F = $f, finger $wum um\
        ($w x Wmin), L = $lum um, $copies [expr {$copies == 1 ? {copy} : {copies}}]"
    lappend lines "* written by danis::netlist from the cell's description; rebuilt, not edited"
    lappend lines ".subckt $name D G S B"
    set nets [::danis::desc::nodes $p]
    for {set m 1} {$m <= $copies} {incr m} {
        for {set i 1} {$i <= $n} {incr i} {
            set src [copynet [lindex $nets [expr {$i - 1}]] $m $copies]
            set drn [copynet [lindex $nets $i] $m $copies]
            for {set j 1} {$j <= $f} {incr j} {
                set inst XM$i
                if {$f > 1} {append inst _f$j}
                if {$copies > 1} {append inst _c$m}
                lappend lines "$inst $drn G $src B $model w=$wum l=$lum"
            }
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# With more than one copy, each copy's internal nets carry its number; the ports are shared.
proc ::danis::netlist::copynet {net m copies} {
    if {$copies == 1 || $net in {S D}} {
        return $net
    }
    return ${net}_c$m
}

# Write the subcircuit of each cell to DIR/CELL.spice. All cells are checked before any file is
# written, so a bad description leaves no file behind.
proc ::danis::netlist::write {cells dir} {
    set texts {}
    foreach params $cells {
        dict set texts [::danis::desc::cellname $params] [subckt $params]
    }
    set paths {}
    dict for {name text} $texts {
        lappend paths [::danis::util::write_atomic [file join $dir $name.spice] $text]
    }
    return $paths
}

package provide danis::netlist 0.1
