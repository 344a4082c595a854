# danis::netlist -- writes the SPICE subcircuit of a stack cell from its description (danis::desc).
#
# A device of F fingers is F instances of the finger width, and M copies of the stack (1 to 32) are
# separate instances with their own internal nodes, numbered as the layout's rows hold them (the
# header names the rows): never m= or nf=, so that the netlist is what the characterisation
# simulated and what the layout holds. Device 1 sits at the source S, device N at
# the drain D; internal node ni joins devices i and i+1 (n1 .. nN-1, as the layout labels them).
# The dummies that the layout's topology needs are devices of the netlist too (gate and bulk on B);
# this file derives them from the description by its own rule, apart from the generator's code.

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
    set rows [::danis::desc::copyrows $copies]
    lappend lines "* $name: $device stack, topology $topology, N = $n, F = $f, finger $wum um\
        ($w x Wmin), L = $lum um, $copies [expr {$copies == 1 ? {copy} : {copies}}][expr {[llength $rows] > 1 ?
        ", drawn in rows of [join $rows {, }] (copies 1 up, row by row)" : ""}]"
    lappend lines "* written by danis::netlist from the cell's description; rebuilt, not edited"
    lappend lines ".subckt $name D G S B"
    set nets [::danis::desc::nodes $p]
    for {set m 1} {$m <= $copies} {incr m} {
        set suffix [expr {$copies > 1 ? "_c$m" : ""}]
        for {set i 1} {$i <= $n} {incr i} {
            set src [copynet [lindex $nets [expr {$i - 1}]] $m $copies]
            set drn [copynet [lindex $nets $i] $m $copies]
            for {set j 1} {$j <= $f} {incr j} {
                set inst XM$i
                if {$f > 1} {append inst _f$j}
                append inst $suffix
                lappend lines "$inst $drn G $src B $model w=$wum l=$lum"
            }
        }
        set k 0
        foreach pair [dummies $topology $n $f] {
            lassign $pair a b
            incr k
            lappend lines "XDUM$k$suffix [copynet [lindex $nets $a] $m $copies] B\
                [copynet [lindex $nets $b] $m $copies] B $model w=$wum l=$lum"
        }
    }
    lappend lines ".ends $name"
    return [join $lines \n]\n
}

# The dummy devices of one copy, gate and bulk on B, each as the indices of its two nets in
# S n1 .. D (0 .. n):
#   topology A  with an even number of fingers, device i's fingers start and end on n(i-1), and the
#               next device starts on n(i): a dummy between n(i-1) and n(i), for i = 1 .. n-1;
#   topology B  an end dummy at each end, both sides on one net: D at the start (the first pass goes
#               from D down), and at the end S after an odd number of passes, D after an even one.
proc ::danis::netlist::dummies {topology n f} {
    set out {}
    if {$topology eq "A"} {
        if {$f % 2 == 0} {
            for {set i 1} {$i < $n} {incr i} {
                lappend out [list [expr {$i - 1}] $i]
            }
        }
    } else {
        set last [expr {$f % 2 ? 0 : $n}]
        lappend out [list $n $n] [list $last $last]
    }
    return $out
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
