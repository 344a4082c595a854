# danis::pnp -- the description of a PNP array, shared by its netlist writer and its layout generator.
#
# A PNP array is a grid of the kit's vertical substrate PNPs, every device its own instance (the
# kit's model ignores mult: test char-2.1). Each place of the grid holds one role:
#   1  a device of the unit side Q1, emitter E1
#   8  a device of the ratioed side Q8, emitter E8
#   D  a dummy, emitter tied to its base
# Every base is the port B; every collector is the substrate, the port VSS. The description is a
# dict with the keys
#   name     the cell's name
#   device   the kit device, from the table below
#   current  the design emitter current of each side, A (the reference's, which the dVBE bench uses)
#   grid     the roles, one list a row, top row first, as the layout shows them
# A description is accepted only if the array is common-centroid (the centroids of Q1 and Q8 are the
# same place) and a full ring of dummies surrounds the active devices.
#
# This file is plain Tcl 8.6 with no package dependencies, so that Magic's interpreter can source it too.

source [file join [file dirname [file normalize [info script]]] datafile.tcl]

namespace eval ::danis::pnp {
    namespace export read check devices
    # The array's device: the model that the netlist names, the fixed layout cell that Magic's device
    # generator instances, and the places on that cell (um, from its lower left corner) that the
    # array's wiring lands on: the emitter's metal 1 square, the top side of the base ring's local
    # interconnect, and the offset of the E8 and E1 tracks from the emitter's centre.
    variable kit {
        pnp_05v5_W0p68L0p68 {
            model    sky130_fd_pr__pnp_05v5_W0p68L0p68
            cell     sky130_fd_pr__rf_pnp_05v5_W0p68L0p68
            generator sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68
            emitter  {1.575 1.575 2.405 2.405}
            basetop  {0.945 2.675 3.035 3.035}
            track_off 0.25
        }
    }
    # Every vertical PNP cell of the kit, which the guard ring query recognises in any layout.
    variable cells {sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 sky130_fd_pr__rf_pnp_05v5_W3p40L3p40}
    variable keys {name device current grid}
    variable roles {1 E1 8 E8 D B}
}

# Read the description file at path (a pnp_array command with the description's dict) and return
# the checked description.
proc ::danis::pnp::read {path} {
    set found [::danis::datafile::collect $path pnp_array "PNP array description"]
    if {[llength $found] != 1} {
        error "danis: $path holds [llength $found] PNP arrays; one is expected"
    }
    if {[catch {check [lindex $found 0]} d]} {
        error "danis: $path: $d"
    }
    return $d
}

# Return the checked description, or raise an error that names what is wrong.
proc ::danis::pnp::check {d} {
    variable keys
    variable kit
    variable roles
    ::danis::datafile::keys $d $keys "a PNP array"
    dict with d {}
    if {![dict exists $kit $device]} {
        error "no PNP device \"$device\" (devices: [join [dict keys $kit] {, }])"
    }
    if {![string is double -strict $current] || $current <= 0} {
        error "the current \"$current\" is no positive number of amperes"
    }
    if {[catch {llength $grid} rows] || $rows < 3} {
        error "the grid must be a list of at least three rows"
    }
    set cols [llength [lindex $grid 0]]
    if {$cols < 3} {
        error "the grid's rows must hold at least three places"
    }
    foreach row $grid {
        if {[llength $row] != $cols} {
            error "the grid's rows differ in length: \"$row\" holds [llength $row] places, not $cols"
        }
        foreach role $row {
            if {![dict exists $roles $role]} {
                error "unknown role \"$role\" in the grid (roles: [join [dict keys $roles] {, }])"
            }
        }
    }
    # The border is a full ring of dummies.
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set role [lindex $grid $r $c]
            set edge [expr {$r == 0 || $c == 0 || $r == $rows - 1 || $c == $cols - 1}]
            if {$edge && $role ne "D"} {
                error "the place of row [expr {$r + 1}], column [expr {$c + 1}] is on the border and\
                    holds \"$role\": a ring of dummies must surround the devices"
            }
        }
    }
    # Common centroid: the sums of the places of each side, divided by their counts, agree. Compared
    # as integers (sum1 x count8 against sum8 x count1), so that no rounding hides an offset.
    foreach role {1 8} {
        set count($role) 0
        set sx($role) 0
        set sy($role) 0
    }
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set role [lindex $grid $r $c]
            if {$role in {1 8}} {
                incr count($role)
                incr sx($role) $c
                incr sy($role) $r
            }
        }
    }
    foreach role {1 8} {
        if {$count($role) == 0} {
            error "the grid holds no device of role $role"
        }
    }
    if {$sx(1) * $count(8) != $sx(8) * $count(1) || $sy(1) * $count(8) != $sy(8) * $count(1)} {
        error [format "the array is not common-centroid: Q1's centroid is at column %.3f, row %.3f\
            and Q8's at column %.3f, row %.3f" [expr {1.0 + double($sx(1)) / $count(1)}] \
            [expr {1.0 + double($sy(1)) / $count(1)}] [expr {1.0 + double($sx(8)) / $count(8)}] \
            [expr {1.0 + double($sy(8)) / $count(8)}]]
    }
    return $d
}

# The devices of a checked description, bottom row first, each a dict:
#   inst  instance name (Q1, Q8_1 .. Q8_8, D1 .. D16; Q1_k where Q1 has several devices)
#   role  1, 8 or D
#   col   column from the left, from 0
#   row   row from the bottom, from 0
#   e     the emitter's net (E1, E8, or B for a dummy)
proc ::danis::pnp::devices {d} {
    variable roles
    set grid [dict get $d grid]
    set rows [llength $grid]
    set count [dict create 1 0 8 0 D 0]
    set total [dict create 1 0 8 0 D 0]
    foreach row $grid {
        foreach role $row {
            dict incr total $role
        }
    }
    set out {}
    for {set y 0} {$y < $rows} {incr y} {
        set row [lindex $grid [expr {$rows - 1 - $y}]]
        for {set x 0} {$x < [llength $row]} {incr x} {
            set role [lindex $row $x]
            dict incr count $role
            set k [dict get $count $role]
            switch -- $role {
                1 {set inst [expr {[dict get $total 1] == 1 ? "Q1" : "Q1_$k"}]}
                8 {set inst Q8_$k}
                D {set inst D$k}
            }
            lappend out [dict create inst $inst role $role col $x row $y e [dict get $roles $role]]
        }
    }
    return $out
}

# The count of devices of role in a checked description.
proc ::danis::pnp::count {d role} {
    set n 0
    foreach row [dict get $d grid] {
        foreach r $row {
            if {$r eq $role} {incr n}
        }
    }
    return $n
}

# The kit's entry of a device: model, cell, generator, emitter, basetop.
proc ::danis::pnp::kitentry {device} {
    variable kit
    return [dict get $kit $device]
}

package provide danis::pnp 0.1
