# danis::nodeset -- starting values for the nodes of an extracted netlist's resistor chains.

package require danis::ladder
package require danis::util

namespace eval ::danis::nodeset {
    namespace export resistors chains items table at block
}

# The xhigh_po resistors of a flat subcircuit's text, as {instance a b ohms}: each instance line that
# names a device of danis::res with its l. An error where such a line has no l.
proc ::danis::nodeset::resistors {text} {
    set out {}
    foreach line [split [string map {"\n+" " "} $text] \n] {
        if {![regexp -nocase {^(x\S*)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__(res_xhigh_po_\w+)(.*)$} \
                $line -> instance a b device rest]} {
            continue
        }
        if {![regexp {\ml\s*=\s*(\S+)} $rest -> l] || ![string is double -strict $l]} {
            error "danis: the resistor line \"$line\" has no length"
        }
        lappend out [list $instance $a $b [::danis::ladder::ohms $device $l]]
    }
    return $out
}

# Values for the inner nodes of each chain of resistors whose two ends are in known (a dict of node
# and voltage): a node with two resistors and nothing known of it lies inside a chain, and takes
# the ends' voltages divided in the ratio of the chain's resistance on either side. A chain with
# an end not known, or a loop, gets no value. Other devices on a node are left out, so a chain that
# feeds a current elsewhere is only approximated. Returns a dict of node and voltage.
proc ::danis::nodeset::chains {resistors known} {
    set links [dict create]
    foreach resistor $resistors {
        lassign $resistor - a b ohms
        if {$a eq $b} {
            continue
        }
        dict lappend links $a [list $b $ohms]
        dict lappend links $b [list $a $ohms]
    }
    set out [dict create]
    set seen [dict create]
    foreach node [dict keys $links] {
        if {[dict exists $seen $node] || ![inner $links $known $node]} {
            continue
        }
        set sides {}
        foreach start [dict get $links $node] {
            lappend sides [walk $links $known $node $start]
        }
        lassign $sides left right
        foreach path [list {*}[dict get $left path] {*}[dict get $right path] $node] {
            dict set seen $path 1
        }
        set first [dict get $left end]
        set last [dict get $right end]
        if {$first eq "" || $last eq "" || ![dict exists $known $first] || ![dict exists $known $last]} {
            continue
        }
        set left_ohms [dict get $left ohms]
        set total [expr {$left_ohms + [dict get $right ohms]}]
        if {$total <= 0} {
            continue
        }
        set v0 [dict get $known $first]
        set v1 [dict get $known $last]
        set from [dict create $node $left_ohms]
        foreach inner [dict get $left path] ohms [dict get $left at] {
            dict set from $inner [expr {$left_ohms - $ohms}]
        }
        foreach inner [dict get $right path] ohms [dict get $right at] {
            dict set from $inner [expr {$left_ohms + $ohms}]
        }
        dict for {inner ohms} $from {
            dict set out $inner [expr {$v0 + ($v1 - $v0) * $ohms / $total}]
        }
    }
    return $out
}

proc ::danis::nodeset::inner {links known node} {
    return [expr {![dict exists $known $node] && [llength [dict get $links $node]] == 2}]
}

# From node through the link start, to the chain's end: the inner nodes passed (path), the resistance
# from node to each (at), the end and the whole resistance from node to it. The end is empty where
# the walk comes back to node.
proc ::danis::nodeset::walk {links known node start} {
    set previous $node
    lassign $start current ohms
    set passed {}
    set at {}
    while {[inner $links $known $current]} {
        if {$current eq $node} {
            return [dict create path {} at {} end "" ohms 0]
        }
        lappend passed $current
        lappend at $ohms
        set next [lsearch -inline -not -index 0 [dict get $links $current] $previous]
        if {$next eq ""} {
            set next [lindex [dict get $links $current] 0]
        }
        set previous $current
        lassign $next current step
        set ohms [expr {$ohms + $step}]
    }
    return [dict create path $passed at $at end $current ohms $ohms]
}

# The items of a .nodeset line for values, each node under prefix (an instance's name and a dot).
proc ::danis::nodeset::items {values prefix} {
    set out {}
    dict for {node value} $values {
        lappend out [format "v(%s%s) = %.6g" $prefix [string tolower $node] $value]
    }
    return [join $out { }]
}

# A table of node voltages at some corners and temperatures, as tools/top_nodesets.tcl writes one:
# lines "point CORNER TEMP {NODE VOLTAGE ...}" and comments. Returns a dict of corner, of temperature,
# and of node and voltage; an error where the file holds anything else.
proc ::danis::nodeset::table {path} {
    set lines [lsearch -all -inline -not -regexp [split [::danis::util::read_file $path] \n] {^\s*#}]
    if {[catch {llength [join $lines \n]} count] || $count % 4 != 0} {
        error "danis: $path: not a list of points"
    }
    set out [dict create]
    foreach {word corner temp values} [join $lines \n] {
        if {$word ne "point"} {
            error "danis: $path: \"$word\" where a point was expected"
        }
        if {![string is double -strict $temp]} {
            error "danis: $path: temperature \"$temp\" is no number"
        }
        if {[dict exists $out $corner $temp]} {
            error "danis: $path: $corner at $temp C given twice"
        }
        if {[catch {dict size $values} size] || $size == 0} {
            error "danis: $path: $corner at $temp C: no list of nodes and voltages"
        }
        dict for {node value} $values {
            if {![string is double -strict $value]} {
                error "danis: $path: $corner at $temp C: node $node has \"$value\", no number"
            }
        }
        dict set out $corner $temp $values
    }
    if {[dict size $out] == 0} {
        error "danis: $path: no point"
    }
    return $out
}

# The table's voltages at a corner and temp: between its two nearest temperatures in proportion,
# outside them those of the nearer end. A node missing at one of the two is left out.
proc ::danis::nodeset::at {table corner temp} {
    if {![dict exists $table $corner]} {
        error "danis: the table of nodesets has no corner $corner"
    }
    set points [dict get $table $corner]
    set temps [lsort -real [dict keys $points]]
    set low [lindex $temps 0]
    set high $low
    foreach t $temps {
        if {$t <= $temp} {
            set low $t
        }
    }
    foreach t [lreverse $temps] {
        if {$t >= $temp} {
            set high $t
        }
    }
    if {$temp > [lindex $temps end]} {
        set low [lindex $temps end]
        set high $low
    }
    set share [expr {$high == $low ? 0.0 : ($temp - $low) / double($high - $low)}]
    set out [dict create]
    dict for {node v0} [dict get $points $low] {
        if {[dict exists $points $high $node]} {
            set v1 [dict get $points $high $node]
            dict set out $node [expr {$v0 + ($v1 - $v0) * $share}]
        }
    }
    return $out
}

# The nodesets of a block's instance: the table's voltages at corner and temp for its named nodes,
# the chains of its resistors (text, the flat subcircuit) between them and its supply at vdd and 0,
# and each resistor's inner ends (x0.t1 and x0.t2, in the kit's subcircuit) at its own ends' voltages.
proc ::danis::nodeset::block {text table corner temp vdd prefix} {
    set named [at $table $corner $temp]
    set known [dict merge $named [dict create VDD $vdd VSS 0.0]]
    set resistors [resistors $text]
    set values [dict merge [chains $resistors $known] $named]
    set all [dict merge $values $known]
    foreach resistor $resistors {
        lassign $resistor instance a b
        foreach end [list $a $b] inner {t1 t2} {
            if {[dict exists $all $end]} {
                dict set values [string tolower $instance].x0.$inner [dict get $all $end]
            }
        }
    }
    return [items $values $prefix]
}

package provide danis::nodeset 0.1
