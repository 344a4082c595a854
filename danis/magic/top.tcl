# danis::magic::top -- draws a top level in Magic from its plan (danis::top::plan): the blocks as
# subcells, the channel's lines, the stubs and their vias, and the labels.

source [file join [file dirname [file normalize [info script]]] block.tcl]
source [file join [file dirname [file normalize [info script]]] .. top.tcl]

namespace eval ::danis::magic::top {
    namespace export draw
    namespace import ::danis::magic::paint::rect
}

# Draw plan into the edit cell; return the plan's outline, um.
proc ::danis::magic::top::draw {plan} {
    foreach i [dict get $plan instances] {
        lassign $i name cell x y flip
        ::danis::magic::block::place $cell $name $x $y $flip
    }
    foreach item [dict get $plan paint] {
        rect {*}$item
    }
    foreach l [dict get $plan labels] {
        ::danis::magic::block::tag {*}$l
    }
    return [dict get $plan bbox]
}
