# danis::magic::paint -- painting in um for the generators of danis/magic (sourced inside Magic):
# a rectangle of a layer, a square contact, and a port label.

namespace eval ::danis::magic::paint {
    namespace export um rect square tag
}

proc ::danis::magic::paint::um {x} {
    return [format %.3fum $x]
}

# Paint layer over the rectangle x1 y1 x2 y2, in um.
proc ::danis::magic::paint::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# A square contact of type ctype and side size, centred at x y.
proc ::danis::magic::paint::square {ctype size x y} {
    set h [expr {$size / 2.0}]
    rect $ctype [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Label text on layer over a rectangle, as port index; VSS is a ground port, any other a signal.
proc ::danis::magic::paint::tag {text layer rectangle index} {
    lassign $rectangle x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
    port make $index
    port use [expr {$text eq "VSS" ? "ground" : "signal"}]
    port class inout
}
