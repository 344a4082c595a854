# danis::magic::pnp -- draws a PNP array in Magic from its description (danis::pnp).
#
# The devices are the kit's fixed layout, each its own instance, placed by Magic's sky130 device
# generator (magic::gencell with the device's generator name) at the pitch that the generator gives;
# nothing of a device is copied or redrawn. This file draws the rest from layers:
#   wiring      in every row, a metal 2 track for each emitter net that the row holds (E8 below the
#               emitters' centre, E1 above it) and one for the bases (B) over the top side of every
#               base ring; a device lands on its net's track through a via 1 on its emitter's metal 1,
#               and every base through a metal 1 pad with two contacts to the base ring's local
#               interconnect and a via 1 to the B track. A dummy's emitter is tied to its base pad by
#               metal 1.
#   nets        each net's tracks end on a metal 3 bar outside the guard ring, through a via 2: B and E8
#               on the left, E1 on the right. The bars carry the port labels E1, E8 and B.
#   guard ring  a p+ substrate tap ring (psubdiff under local interconnect and metal 1, contacts
#               along every side) ring_gap beyond the outline of the devices' cells, on VSS: the
#               collectors of the substrate PNPs and the port VSS, labelled on its metal 1.
# The ring's query (danis/magic/ringcheck.tcl) reads the drawn layout back and fails on a gap.

namespace eval ::danis::magic::pnp {
    namespace export draw
    variable here [file dirname [file normalize [info script]]]
    # Rules and choices, um.
    variable rule {
        cont        0.17
        mcon_enc    0.06
        via1        0.26
        via1_side   0.03
        via2        0.28
        track       0.32
        tie         0.30
        pad_cont    0.50
        ring_gap    0.40
        ring_width  0.41
        ring_end    0.45
        bar         0.40
        bar_first   0.60
        bar_pitch   0.80
        bar_over    0.50
    }
}
source [file join $::danis::magic::pnp::here .. pnp.tcl]
source [file join $::danis::magic::pnp::here paint.tcl]
namespace eval ::danis::magic::pnp {
    namespace import ::danis::magic::paint::*
}

# Place one device of the kit through its generator, with its lower left corner at x y; return the
# instance's bounding box in um. The generator reports a failure only on stderr, so the instance is
# looked up afterwards.
proc ::danis::magic::pnp::place {generator inst x y} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell $generator $inst
    if {[catch {select cell $inst} err] || [instance list celldef $inst] eq ""} {
        error "the device generator $generator placed no instance $inst"
    }
    set bb {}
    foreach v [box values] {
        lappend bb [expr {$v * 0.005}]
    }
    select clear
    return $bb
}

# Draw the array of the checked description d into the edit cell; return its bounding box in um.
proc ::danis::magic::pnp::draw {d} {
    variable rule
    dict with rule {}
    set d [::danis::pnp::check $d]
    set k [::danis::pnp::kitentry [dict get $d device]]
    set generator [dict get $k generator]
    set defaults [${generator}_defaults]
    set pitch [dict get $defaults xstep]
    if {[dict get $defaults ystep] != $pitch} {
        error "the generator of [dict get $d device] steps [dict get $defaults ystep] um in y and\
            $pitch um in x; the array needs one pitch"
    }
    set devices [::danis::pnp::devices $d]

    # Devices, each its own instance, on the generator's pitch.
    set size {}
    foreach dev $devices {
        set bb [place $generator [dict get $dev inst] [expr {[dict get $dev col] * $pitch}] \
            [expr {[dict get $dev row] * $pitch}]]
        set size [expr {[lindex $bb 2] - [lindex $bb 0]}]
    }
    set cols [llength [lindex [dict get $d grid] 0]]
    set rows [llength [dict get $d grid]]
    set width [expr {($cols - 1) * $pitch + $size}]
    set height [expr {($rows - 1) * $pitch + $size}]

    # Places in a device, from its lower left corner.
    lassign [dict get $k emitter] ex0 ey0 ex1 ey1
    lassign [dict get $k basetop] bx0 by0 bx1 by1
    set xc [expr {($ex0 + $ex1) / 2.0}]
    set yc [expr {($ey0 + $ey1) / 2.0}]
    set yb [expr {($by0 + $by1) / 2.0}]
    set offset [dict get $k track_off]
    set ytrack [dict create E8 [expr {$yc - $offset}] E1 [expr {$yc + $offset}] B $yb]

    # Guard ring, ring_gap beyond the devices' outline.
    set ix0 [expr {-$ring_gap}]
    set iy0 [expr {-$ring_gap}]
    set ix1 [expr {$width + $ring_gap}]
    set iy1 [expr {$height + $ring_gap}]
    set ox0 [expr {$ix0 - $ring_width}]
    set oy0 [expr {$iy0 - $ring_width}]
    set ox1 [expr {$ix1 + $ring_width}]
    set oy1 [expr {$iy1 + $ring_width}]
    ring $ox0 $oy0 $ix0 $iy0 $ix1 $iy1 $ox1 $oy1

    # Metal 3 bars, one a net: B nearest the ring on the left, E8 beyond it, E1 on the right.
    set barx [dict create \
        B  [expr {$ox0 - $bar_first - $bar / 2.0}] \
        E8 [expr {$ox0 - $bar_first - $bar_pitch - $bar / 2.0}] \
        E1 [expr {$ox1 + $bar_first + $bar / 2.0}]]

    # Tracks: a row holds a net's track where one of its devices lands on it (B: every row).
    set spans [dict create]
    set half [expr {$track / 2.0}]
    for {set r 0} {$r < $rows} {incr r} {
        set nets {B}
        foreach dev $devices {
            if {[dict get $dev row] == $r && [dict get $dev e] ne "B" && [dict get $dev e] ni $nets} {
                lappend nets [dict get $dev e]
            }
        }
        foreach net $nets {
            set y [expr {$r * $pitch + [dict get $ytrack $net]}]
            set bx [dict get $barx $net]
            set x0 [expr {min(0.0, $bx - $bar / 2.0)}]
            set x1 [expr {max($width, $bx + $bar / 2.0)}]
            rect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
            square via2 $via2 $bx $y
            dict lappend spans $net $y
        }
    }
    dict for {net ys} $spans {
        set bx [dict get $barx $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $bar_over}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $bar_over}]
        set bar3 [list [expr {$bx - $bar / 2.0}] $y0 [expr {$bx + $bar / 2.0}] $y1]
        rect metal3 {*}$bar3
        dict set bars $net $bar3
    }

    # Each device: its base pad and via to B; its emitter's via to its track, or a dummy's tie.
    foreach dev $devices {
        set x [expr {[dict get $dev col] * $pitch}]
        set y [expr {[dict get $dev row] * $pitch}]
        set cx [expr {$x + $xc}]
        set cyb [expr {$y + $yb}]
        foreach dx [list [expr {-$pad_cont}] $pad_cont] {
            square mcon $cont [expr {$cx + $dx}] $cyb
        }
        set padh [expr {$via1 / 2.0 + $via1_side}]
        set padx [expr {$pad_cont + $cont / 2.0 + $mcon_enc}]
        rect metal1 [expr {$cx - $padx}] [expr {$cyb - $padh}] [expr {$cx + $padx}] [expr {$cyb + $padh}]
        square via1 $via1 $cx $cyb
        if {[dict get $dev e] eq "B"} {
            rect metal1 [expr {$cx - $tie / 2.0}] [expr {$y + $ey1 - $tie}] [expr {$cx + $tie / 2.0}] \
                [expr {$cyb - $padh + $tie / 2.0}]
        } else {
            square via1 $via1 $cx [expr {$y + [dict get $ytrack [dict get $dev e]]}]
        }
    }

    # Ports: the bars, and the ring's metal 1 at the middle of its lower side.
    set index 0
    foreach net {E1 E8 B} {
        tag $net metal3 [dict get $bars $net] [incr index]
    }
    set mx [expr {$width / 2.0}]
    tag VSS metal1 [list [expr {$mx - 0.5}] $oy0 [expr {$mx + 0.5}] $iy0] [incr index]
    return [list [expr {[dict get $barx E8] - $bar / 2.0}] $oy0 [expr {[dict get $barx E1] + $bar / 2.0}] $oy1]
}

# The guard ring between its outer corners o and inner corners i: four sides of psubdiff under local
# interconnect and metal 1, with tap contacts and metal 1 contacts along each side. The contacts of
# two sides stop ring_end short of the corners, so that their cut arrays keep their spacing there.
proc ::danis::magic::pnp::ring {ox0 oy0 ix0 iy0 ix1 iy1 ox1 oy1} {
    variable rule
    dict with rule {}
    set sides [list \
        [list $ox0 $oy0 $ox1 $iy0 h] [list $ox0 $iy1 $ox1 $oy1 h] \
        [list $ox0 $oy0 $ix0 $oy1 v] [list $ix1 $oy0 $ox1 $oy1 v]]
    foreach side $sides {
        lassign $side x1 y1 x2 y2 dir
        rect psubdiff $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
        rect metal1 $x1 $y1 $x2 $y2
    }
    foreach side $sides {
        lassign $side x1 y1 x2 y2 dir
        set h [expr {$cont / 2.0}]
        if {$dir eq "h"} {
            set ym [expr {($y1 + $y2) / 2.0}]
            set a [list [expr {$x1 + $ring_end}] [expr {$ym - $h}] [expr {$x2 - $ring_end}] [expr {$ym + $h}]]
        } else {
            set xm [expr {($x1 + $x2) / 2.0}]
            set a [list [expr {$xm - $h}] [expr {$y1 + $ring_end}] [expr {$xm + $h}] [expr {$y2 - $ring_end}]]
        }
        rect psubdiffcont {*}$a
        rect mcon {*}$a
    }
}
