# Tests of danis::area's drawn drain (the junction areas and dummies that the predictions add): the
# area and perimeter it counts from the generator's row equal Magic's extraction of the library
# cells (signoff extract), cell by cell.
source [file join [file dirname [info script]] setup.tcl]

# The drain's junction as Magic's extraction gives it: {area perimeter}, the perimeter without the
# gate edges (W for each device end on D). Magic splits a region shared by two devices between them;
# a device with both ends on D (an end dummy) gets the whole node's area and perimeter on one end, on
# top of the others' shares, and that one end is then the node's total.
proc extracted_drain {path} {
    set sum 0.0
    set perimeter 0.0
    set ends 0
    set lump {}
    set w 0.0
    foreach line [split [danis::util::read_file $path] \n] {
        if {![string match X* $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name d g s b
        set values [dict create]
        foreach pair [lrange $fields 6 end] {
            lassign [split $pair =] key value
            dict set values $key $value
        }
        set w [dict get $values w]
        foreach {node a p} {d ad pd s as ps} {
            if {[set $node] ne "D"} continue
            set sum [expr {$sum + [dict get $values $a]}]
            set perimeter [expr {$perimeter + [dict get $values $p]}]
            incr ends
            if {$d eq "D" && $s eq "D" && ($lump eq "" || [dict get $values $a] > [lindex $lump 0])} {
                set lump [list [dict get $values $a] [dict get $values $p]]
            }
        }
    }
    if {$ends == 0} {
        error "$path has no device on D"
    }
    if {$lump ne ""} {
        lassign $lump sum perimeter
    }
    return [list $sum [expr {$perimeter - $ends * $w}]]
}

test area-2.1 {the drain's area and perimeter equal Magic's extraction of every library cell} -body {
    set cells [danis::desc::read_list [file join $::root designs stacks cells.tcl]]
    set names [lmap p $cells {danis::desc::cellname $p}]
    file mkdir [file join $::root build tests]
    if {[catch {exec signoff extract signoff/stacks.toml {*}$names >& [file join $::root build tests area-extract.log]} err]} {
        error "signoff extract failed: $err"
    }
    set bad {}
    foreach p $cells name $names {
        lassign [extracted_drain [file join $::root build extracted $name.spice]] ea ep
        lassign [danis::area::drain $p] ma mp
        if {abs($ea - $ma) > 1e-6 || abs($ep - $mp) > 1e-6} {
            lappend bad "$name extracted [format %.4f $ea] um2 [format %.3f $ep] um, model $ma um2 $mp um"
        }
    }
    set bad
} -result {}
test area-2.2 {a garbled extracted netlist with no device on D fails} -setup {
    set dir [scratch area]
    danis::util::write_atomic [file join $dir none.spice] ".subckt none D G S B\nX0 n1 G S B m w=1 l=1\n.ends\n"
} -body {
    extracted_drain [file join $dir none.spice]
} -returnCodes error -match glob -result {*has no device on D*}
# Hand calculation: topology B, N = 2, F = 2 is D | dummy | D 2 n1 1 S 1 n1 2 D | dummy | D: four D
# regions of 0.29 x 0.42 um (0.4872 um2), perimeter 4 x 0.58 + 2 x 0.42 = 3.16 um, two dummies
# between D regions; twenty copies, twenty times each.
test area-2.3 {the drain of a multi-row cell counts every copy} -body {
    lmap v [concat [danis::area::drain {device pfet_01v8 n 2 f 2 w 1 topology B}] \
        [danis::area::drain {device pfet_01v8 n 2 f 2 w 1 topology B copies 20}]] {format %.4g $v}
} -result {0.4872 3.16 2 9.744 63.2 40}

cleanupTests
