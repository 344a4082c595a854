# danis::magic::block -- draws a block in Magic from its plan (danis::block::plan): the instances of
# the built cells, each a subcell placed by its origin, and the plan's wiring and labels painted in
# the edit cell. Every choice is the plan's; this file only paints it.

namespace eval ::danis::magic::block {
    namespace export draw
    variable here [file dirname [file normalize [info script]]]
}
source [file join $::danis::magic::block::here .. block.tcl]
source [file join $::danis::magic::block::here paint.tcl]
namespace eval ::danis::magic::block {
    namespace import ::danis::magic::paint::um ::danis::magic::paint::rect
}

# Place one instance of cell, named name, with the cell's origin at x y (um), mirrored in y (Magic's
# orientation v) where flip is 1. The cell is read from the current folder, where the block is saved,
# and stays a subcell.
proc ::danis::magic::block::place {cell name x y flip} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}[expr {$flip ? "v" : ""}] child 0 0 parent [um $x] [um $y]
    identify $name
    if {[instance list celldef $name] ne $cell} {
        error "Magic placed no instance $name of $cell"
    }
    select clear
}

# A label over a rectangle; a port with index port when port > 0.
proc ::danis::magic::block::tag {text layer x1 y1 x2 y2 port} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
    if {$port > 0} {
        port make $port
        port use [expr {$text eq "VSS" ? "ground" : ($text eq "VDD" ? "power" : "signal")}]
        port class inout
    }
}

# Draw plan into the edit cell; return the plan's outline, um.
proc ::danis::magic::block::draw {plan} {
    foreach i [dict get $plan instances] {
        lassign $i name cell x y flip
        place $cell $name $x $y $flip
    }
    foreach item [dict get $plan paint] {
        rect {*}$item
    }
    foreach l [dict get $plan labels] {
        tag {*}$l
    }
    return [dict get $plan bbox]
}
