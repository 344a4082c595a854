# danis::magic::stack -- draws a stack cell from layers in Magic (sourced inside magic -dnull).
#
# The cell is drawn from the same parameter dict that the netlist writer reads (danis::desc), through
# code of its own: diffusion, poly, contacts, local interconnect and metal 1 are painted here, and no
# kit cell or device generator is used.
#
# Each copy is one diffusion strip: a row of regions (diffusion of one node) and gates (the fingers).
#   Topology A  all fingers of device 1, then of device 2, and so on. Where a device's last region is
#               not the next device's first node (an even number of fingers), a dummy gate breaks the
#               diffusion.
#   Topology B  one finger of each device from the top of the stack (D) to the bottom (S), then back,
#               F times; an end dummy at each end, its outer region on the same node as its inner one.
# A region whose node occurs once in the cell and is no port stays without contact (the uncontacted
# internal nodes of a one-finger stack). Every other region has a contact and a local-interconnect
# strap down to its node's metal 1 track below the strip. Regular gates join a poly bar above the strip,
# whose contact leads up to the G pad; dummy gates run down past the tracks to a poly contact tied to
# the tap ring (B). A tap ring (substrate for nfet, n-well for pfet) surrounds the cell, with the bulk
# port B on a metal 1 pad over its lower side. Ports D, G, S, B are labelled on metal 1; internal nodes
# n1 .. nN-1 (with _cK for copy K when there are copies) on their track, or on the diffusion.
#
# Dimensions are the SKY130 periphery rules, rounded up to the 5 nm grid where noted.

namespace eval ::danis::magic::stack {
    namespace export draw check
    variable here [file dirname [file normalize [info script]]]

    # Rules, um.
    variable rule {
        cont        0.17
        diff_cont   0.06
        gate_cont   0.06
        poly_space  0.21
        endcap      0.13
        poly_cont   0.08
        poly_side   0.05
        pc_diff     0.235
        li_cont     0.08
        li_space    0.17
        m1_cont     0.06
        m1_edge     0.03
        m1_half     0.185
        m1_area_len 0.37
        m1_space    0.14
        diff_space  0.27
        tap_space   0.34
        ring_width  0.23
        well_tap    0.18
        track_first 0.30
        via         0.26
        via_side    0.03
        lane_first  0.30
        lane_pitch  0.50
    }
    # Magic layer names of each device.
    variable layers {
        nfet_01v8     {gate nfet     diff ndiff cont ndc tap psd tapc psc well {}}
        pfet_01v8     {gate pfet     diff pdiff cont pdc tap nsd tapc nsc well nwell}
        nfet_01v8_lvt {gate nfetlvt  diff ndiff cont ndc tap psd tapc psc well {}}
        pfet_01v8_lvt {gate pfetlvt  diff pdiff cont pdc tap nsd tapc nsc well nwell}
    }
}
source [file join $::danis::magic::stack::here .. desc.tcl]

# Paint a layer over the rectangle x1 y1 x2 y2, in um, raised by the current row's offset dy, and
# widen the drawn extent.
proc ::danis::magic::stack::rect {layer x1 y1 x2 y2} {
    variable extent
    variable dy
    set y1 [expr {$y1 + $dy}]
    set y2 [expr {$y2 + $dy}]
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    if {[llength $extent] == 0} {
        set extent [list $x1 $y1 $x2 $y2]
    } else {
        lassign $extent a b c d
        set extent [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] \
            [expr {max($d, $y2)}]]
    }
}

proc ::danis::magic::stack::um {x} {
    return [format %.3fum $x]
}

# A 0.17 um contact of type ctype centred at x y.
proc ::danis::magic::stack::square {ctype x y} {
    variable rule
    set h [expr {[dict get $rule cont] / 2.0}]
    rect $ctype [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A metal 1 pad over an mcon at x y, on a local-interconnect pad that encloses the mcon by li_cont
# on the two vertical sides. Returns the metal pad's rectangle.
proc ::danis::magic::stack::m1pad {x y} {
    variable rule
    set h [expr {[dict get $rule cont] / 2.0}]
    set e [dict get $rule li_cont]
    set m [dict get $rule m1_cont]
    rect li [expr {$x - $h}] [expr {$y - $h - $e}] [expr {$x + $h}] [expr {$y + $h + $e}]
    square mcon $x $y
    set pad [list [expr {$x - $h - $m}] [expr {$y - $h - $m}] [expr {$x + $h + $m}] [expr {$y + $h + $m}]]
    rect metal1 {*}$pad
    return $pad
}

# Label text on layer over a rectangle (raised by dy); a port when index > 0.
proc ::danis::magic::stack::tag {text layer rectangle {index 0}} {
    variable dy
    lassign $rectangle x1 y1 x2 y2
    box [um $x1] [um [expr {$y1 + $dy}]] [um $x2] [um [expr {$y2 + $dy}]]
    label $text c $layer
    if {$index > 0} {
        port make $index
        port use [expr {$text eq "B" ? "ground" : "signal"}]
        port class inout
    }
}

# Return the normalized description if the generator draws it, or raise an error.
proc ::danis::magic::stack::check {params} {
    return [::danis::desc::normalize $params]
}

# The net of node in copy m of copies: ports are shared, internal nodes carry the copy.
proc ::danis::magic::stack::net {node m copies} {
    if {$copies == 1 || $node in {S D}} {
        return $node
    }
    return ${node}_c$m
}

# Draw the cell described by params into the current (empty) edit cell. Returns its bounding box, um.
proc ::danis::magic::stack::draw {params} {
    variable rule
    variable layers
    variable extent {}
    variable dy 0.0
    set p [check $params]
    set lay [dict get $layers [dict get $p device]]
    set copies [dict get $p copies]
    set counts [::danis::desc::copyrows $copies]

    # Rows from the bottom up, each raised by the pitch that the first row's height gives.
    set rows {}
    set first 1
    set pitch 0.0
    foreach count $counts {
        set dy [expr {[llength $rows] * $pitch}]
        set row [draw_row $p $lay $first [expr {$first + $count - 1}] $copies]
        dict set row dy $dy
        lappend rows $row
        if {[llength $rows] == 1} {
            lassign $extent ex0 ey0 ex1 ey1
            dict set row ylo $ey0
            dict set row yhi $ey1
            set pitch [expr {$ey1 - $ey0 + 2 * [dict get $rule tap_space] + [dict get $rule ring_width]}]
            lset rows 0 $row
        }
        incr first $count
    }
    set ylo [dict get [lindex $rows 0] ylo]
    if {[llength $rows] > 1} {
        lanes $rows
    }
    set dy 0.0
    set ring [ring $p $lay $rows $ylo $pitch]

    # Labels: internal nodes on their track or diffusion in every row; the ports on the bottom row.
    foreach row $rows {
        set dy [dict get $row dy]
        foreach r [dict get $row regions] {
            set netname [dict get $r net]
            if {![dict get $r contacted] && $netname ni {S D}} {
                tag $netname [dict get $lay diff] [list [dict get $r x1] 0 [dict get $r x2] [dict get $row wd]]
            }
        }
        foreach netname [dict get $row internal] {
            tag $netname metal1 [dict get $row tracks $netname]
        }
    }
    set dy 0.0
    set bottom [lindex $rows 0]
    tag D metal1 [dict get $bottom tracks D] 1
    tag G metal1 [dict get $bottom gpad] 2
    tag S metal1 [dict get $bottom tracks S] 3
    tag B metal1 [dict get $ring bpad] 4
    return $extent
}

# Draw one row: copies first to last of the cell, at the current offset dy. Returns what the rest of
# the cell needs of it, in the row's own coordinates: regions, tracks, internal nets, the gate pad,
# the dummies' contacts and the row's dimensions.
proc ::danis::magic::stack::draw_row {p lay first last copies} {
    variable rule
    dict with p {}
    dict with rule {}
    set wd [::danis::desc::width_um $p]
    set l $lunit
    set creg [expr {$gate_cont + $cont + $gate_cont}]

    # Lay out every copy's row along x: regions and gates, with their nodes and kinds.
    set regions {}
    set gates {}
    set x 0.0
    set rowitems [::danis::desc::row $topology $n $f]
    for {set m $first} {$m <= $last} {incr m} {
        if {$m > $first} {
            set x [expr {$x + $diff_space}]
        }
        set x0 $x
        # Count each node's regions in this copy: a node seen once, and no port, needs no contact.
        set count [dict create]
        foreach item $rowitems {
            if {[lindex $item 0] eq "region"} {dict incr count [lindex $item 1]}
        }
        foreach item $rowitems {
            lassign $item kind what
            if {$kind eq "region"} {
                set contacted [expr {$what in {S D} || [dict get $count $what] > 1}]
                set width [expr {$contacted ? $creg : $poly_space}]
                lappend regions [dict create net [net $what $m $copies] x1 $x x2 [expr {$x + $width}] \
                    contacted $contacted]
                set x [expr {$x + $width}]
            } else {
                lappend gates [dict create kind $what x1 $x x2 [expr {$x + $l}]]
                set x [expr {$x + $l}]
            }
        }
        rect [dict get $lay diff] $x0 0 $x $wd
    }

    # Tracks: one a contacted net, S first, then D, then internal nodes; copies share a level where
    # their tracks do not overlap.
    set levels [dict create]
    set level 0
    foreach netname {S D} {
        dict set levels $netname $level
        incr level
    }
    set internal {}
    foreach r $regions {
        if {[dict get $r contacted] && [dict get $r net] ni {S D}} {
            set base [lindex [split [dict get $r net] _] 0]
            if {![dict exists $levels $base]} {
                dict set levels $base $level
                incr level
            }
            if {[dict get $r net] ni $internal} {lappend internal [dict get $r net]}
        }
    }
    set pitch [expr {$cont + 2 * $m1_edge + $m1_space}]
    set ytrack [dict create]
    dict for {base lv} $levels {
        dict set ytrack $base [expr {-$track_first - $lv * $pitch}]
    }

    # Diffusion contacts and their straps down to the tracks; each track spans its net's contacts.
    set cy0 $diff_cont
    set cy1 [expr {$wd - $diff_cont}]
    set spans [dict create]
    foreach r $regions {
        if {![dict get $r contacted]} continue
        set cx [expr {([dict get $r x1] + [dict get $r x2]) / 2.0}]
        set netname [dict get $r net]
        set y [dict get $ytrack [lindex [split $netname _] 0]]
        rect [dict get $lay cont] [expr {$cx - $cont / 2.0}] $cy0 [expr {$cx + $cont / 2.0}] $cy1
        rect li [expr {$cx - $cont / 2.0}] [expr {$y - $cont / 2.0 - $li_cont}] \
            [expr {$cx + $cont / 2.0}] [expr {$cy1 + $li_cont}]
        square mcon $cx $y
        dict lappend spans $netname $cx
    }
    set tracks [dict create]
    dict for {netname xs} $spans {
        set y [dict get $ytrack [lindex [split $netname _] 0]]
        set xa [expr {[tcl::mathfunc::min {*}$xs] - $cont / 2.0 - $m1_cont}]
        set xb [expr {[tcl::mathfunc::max {*}$xs] + $cont / 2.0 + $m1_cont}]
        # Metal 1's least area: a track of one contact is drawn m1_area_len long.
        if {$xb - $xa < $m1_area_len} {
            set mid [expr {($xa + $xb) / 2.0}]
            set xa [expr {$mid - $m1_area_len / 2.0}]
            set xb [expr {$mid + $m1_area_len / 2.0}]
        }
        set box [list $xa [expr {$y - $cont / 2.0 - $m1_edge}] $xb [expr {$y + $cont / 2.0 + $m1_edge}]]
        rect metal1 {*}$box
        dict set tracks $netname $box
    }
    set ylow [expr {-$track_first - ($level - 1) * $pitch}]

    # Gates. Regular gates rise to the poly bar; dummies fall past the tracks to their contact.
    set dummies 0
    foreach g $gates {
        if {[dict get $g kind] eq "dummy"} {set dummies 1}
    }
    set barh [expr {$cont + 2 * $poly_cont}]
    set sdtop [expr {$cy1 + $li_cont}]
    set bar0 [expr {max($wd + $endcap, $wd + $pc_diff - $poly_cont, $sdtop + $li_space + $li_cont - $poly_cont)}]
    if {$dummies} {
        # The dummies' end caps keep poly spacing from the bar.
        set bar0 [expr {max($bar0, $wd + $endcap + $poly_space)}]
    }
    set gx1 {}
    set gx2 {}
    foreach g $gates {
        if {[dict get $g kind] ne "dummy"} {
            lappend gx1 [dict get $g x1]
            lappend gx2 [dict get $g x2]
        }
    }
    set left [tcl::mathfunc::min {*}$gx1]
    set right [tcl::mathfunc::max {*}$gx2]
    set gmid [expr {($left + $right) / 2.0}]
    set bx0 [expr {min($left, $gmid - $barh / 2.0)}]
    set bx1 [expr {max($right, $gmid + $barh / 2.0)}]
    rect poly $bx0 $bar0 $bx1 [expr {$bar0 + $barh}]
    set ydpc [expr {$ylow - $cont / 2.0 - $li_cont - $li_space - $cont / 2.0 - $li_cont}]
    set dummypcs {}
    foreach g $gates {
        set gl [dict get $g x1]
        set gr [dict get $g x2]
        rect [dict get $lay gate] $gl 0 $gr $wd
        if {[dict get $g kind] ne "dummy"} {
            rect poly $gl [expr {-$endcap}] $gr [expr {$bar0 + $barh}]
        } else {
            set gc [expr {($gl + $gr) / 2.0}]
            rect poly $gl [expr {$ydpc}] $gr [expr {$wd + $endcap}]
            rect poly [expr {$gc - $cont / 2.0 - $poly_side}] [expr {$ydpc - $cont / 2.0 - $poly_cont}] \
                [expr {$gc + $cont / 2.0 + $poly_side}] [expr {$ydpc + $cont / 2.0 + $poly_cont}]
            square pc $gc $ydpc
            rect li [expr {$gc - $cont / 2.0}] [expr {$ydpc - $cont / 2.0 - $li_cont}] \
                [expr {$gc + $cont / 2.0}] [expr {$ydpc + $cont / 2.0 + $li_cont}]
            lappend dummypcs $gc
        }
    }
    set gy [expr {$bar0 + $barh / 2.0}]
    square pc $gmid $gy
    rect li [expr {$gmid - $cont / 2.0}] [expr {$gy - $cont / 2.0 - $li_cont}] \
        [expr {$gmid + $cont / 2.0}] [expr {$gy + $cont / 2.0 + $li_cont}]
    set gpy [expr {$gy + $cont + $li_cont + $li_space}]
    rect li [expr {$gmid - $cont / 2.0}] $gy [expr {$gmid + $cont / 2.0}] $gpy
    set gpad [m1pad $gmid $gpy]
    return [dict create regions $regions tracks $tracks internal $internal gpad $gpad \
        dummypcs $dummypcs ydpc $ydpc wd $wd]
}

# The lanes of metal 2 left of the rows, which join the rows' S and D tracks and gate pads. Each row's
# S and D tracks run on to their lanes, and a metal 1 rail runs from its gate pad to the G lane. A
# via (0.26 um, its metal 1 and metal 2 in it) on each, with metal 1 via_side beyond it on both
# sides along the track; a lane runs from its lowest via to its highest, via_side past each. A via
# stands on its track's bottom edge and rises via_side over it (the track is 0.23 um high), where no
# other metal 1 is near: left of the strip, the S track ends 0.18 um short of the D via's metal 1. The rail's via stands on the gate pad's bottom edge, and the G
# lane's top ends with the top row's pad.
proc ::danis::magic::stack::lanes {rows} {
    variable rule
    variable dy
    dict with rule {}
    set half [expr {$via / 2.0}]
    set spans [dict create]
    foreach row $rows {
        set dy [dict get $row dy]
        foreach {net k} {S 0 D 1 G 2} {
            set lx [expr {-$lane_first - $k * $lane_pitch}]
            if {$net eq "G"} {
                lassign [dict get $row gpad] px0 py0 px1 py1
                set ya $py0
                rect metal1 [expr {$lx - $half - $via_side}] $py0 $px1 $py1
            } else {
                lassign [dict get $row tracks $net] tx0 ty0 tx1 ty1
                set ya $ty0
                rect metal1 [expr {$lx - $half - $via_side}] $ty0 $tx1 $ty1
            }
            rect via1 [expr {$lx - $half}] $ya [expr {$lx + $half}] [expr {$ya + $via}]
            rect metal1 [expr {$lx - $half - $via_side}] $ya [expr {$lx + $half + $via_side}] [expr {$ya + $via}]
            dict lappend spans $net [expr {$ya + $dy}] [expr {$ya + $via + $dy}]
        }
    }
    set dy 0.0
    foreach {net k} {S 0 D 1 G 2} {
        set lx [expr {-$lane_first - $k * $lane_pitch}]
        set ys [dict get $spans $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - $via_side}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + $via_side}]
        rect metal2 [expr {$lx - $half}] $y0 [expr {$lx + $half}] $y1
    }
}

# The tap ring around everything drawn, the tap strips between rows, the dummies' ties, the bulk pad
# and, for pfet, the n-well. Returns {bpad RECTANGLE}.
proc ::danis::magic::stack::ring {p lay rows ylo pitch} {
    variable rule
    variable extent
    variable dy
    dict with rule {}
    # Tap ring: its inner edge tap_space beyond everything drawn so far.
    lassign $extent ix0 iy0 ix1 iy1
    set ix0 [expr {$ix0 - $tap_space}]
    set iy0 [expr {$iy0 - $tap_space}]
    set ix1 [expr {$ix1 + $tap_space}]
    set iy1 [expr {$iy1 + $tap_space}]
    set ox0 [expr {$ix0 - $ring_width}]
    set oy0 [expr {$iy0 - $ring_width}]
    set ox1 [expr {$ix1 + $ring_width}]
    set oy1 [expr {$iy1 + $ring_width}]
    # The tap contacts of two sides stop 0.45 um short of the corner, so that the cut arrays of the
    # sides keep contact spacing (0.17 um) across it: the ring is 0.23 um wide. A strip between two
    # rows is a side too, from the left side to the right one.
    set ring_end 0.45
    set sides [list \
        [list $ox0 $oy0 $ox1 $iy0 h] [list $ox0 $iy1 $ox1 $oy1 h] \
        [list $ox0 $oy0 $ix0 $oy1 v] [list $ix1 $oy0 $ox1 $oy1 v]]
    for {set r 1} {$r < [llength $rows]} {incr r} {
        set top [expr {$r * $pitch + $ylo - $tap_space}]
        lappend sides [list $ox0 [expr {$top - $ring_width}] $ox1 $top h]
    }
    foreach side $sides {
        lassign $side x1 y1 x2 y2 dir
        rect [dict get $lay tap] $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
        if {$dir eq "h"} {
            rect [dict get $lay tapc] [expr {$x1 + $ring_end}] $y1 [expr {$x2 - $ring_end}] $y2
        } else {
            rect [dict get $lay tapc] $x1 [expr {$y1 + $ring_end}] $x2 [expr {$y2 - $ring_end}]
        }
    }
    # Each dummy's contact ties to the side or strip below its row on local interconnect.
    foreach row $rows {
        set dy [dict get $row dy]
        foreach gc [dict get $row dummypcs] {
            rect li [expr {$gc - $cont / 2.0}] [expr {$ylo - $tap_space}] [expr {$gc + $cont / 2.0}] \
                [dict get $row ydpc]
        }
    }
    set dy 0.0
    # The bulk pad stays within the ring's width (enclosure m1_edge across it) and is long enough
    # along it for metal 1's least area.
    set bx [expr {($ox0 + $ox1) / 2.0}]
    set by [expr {($oy0 + $iy0) / 2.0}]
    square mcon $bx $by
    set bpad [list [expr {$bx - $m1_half}] [expr {$by - $cont / 2.0 - $m1_edge}] \
        [expr {$bx + $m1_half}] [expr {$by + $cont / 2.0 + $m1_edge}]]
    rect metal1 {*}$bpad
    set well [dict get $lay well]
    if {$well ne ""} {
        rect $well [expr {$ox0 - $well_tap}] [expr {$oy0 - $well_tap}] \
            [expr {$ox1 + $well_tap}] [expr {$oy1 + $well_tap}]
    }
    return [dict create bpad $bpad]
}
