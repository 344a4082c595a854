# danis::magic::stack -- draws a stack cell from layers in Magic (sourced inside magic -dnull).
#
# The cell is drawn from the same parameter dict that the netlist writer reads (danis::desc), through
# code of its own: diffusion, poly, contacts, local interconnect and metal 1 are painted here, and no
# kit cell or device generator is used.
#
# Topology A with one finger: one diffusion strip, source contact at the left, N gates across it with
# the internal nodes n1 .. nN-1 on the uncontacted diffusion between them, drain contact at the right.
# The gates join in a poly bar above the strip. S and D come down on local interconnect to metal 1
# pads below the strip; G goes up from the poly bar to a metal 1 pad. A tap ring (substrate for nfet,
# n-well for pfet) surrounds the stack, with the bulk port B on a metal 1 pad over its lower side.
#
# Dimensions are the SKY130 periphery rules, rounded up to the 5 nm grid where noted.

namespace eval ::danis::magic::stack {
    namespace export draw
    variable here [file dirname [file normalize [info script]]]

    # Rules, um.
    variable rule {
        cont        0.17
        diff_cont   0.06
        gate_cont   0.06
        poly_space  0.21
        endcap      0.13
        poly_cont   0.08
        pc_diff     0.235
        li_cont     0.08
        li_width    0.17
        li_space    0.17
        m1_cont     0.06
        m1_edge     0.03
        m1_half     0.185
        m1_space    0.14
        tap_space   0.34
        ring_width  0.23
        ring_end    0.30
        well_tap    0.18
        well_diff   0.18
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

# Paint a layer over the rectangle x1 y1 x2 y2, in um.
proc ::danis::magic::stack::rect {layer x1 y1 x2 y2} {
    variable extent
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

# Label text on layer over a rectangle; a port when index > 0.
proc ::danis::magic::stack::tag {text layer rectangle {index 0}} {
    lassign $rectangle x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $text c $layer
    if {$index > 0} {
        port make $index
        port use [expr {$text eq "B" ? "ground" : "signal"}]
        port class inout
    }
}

# Return the normalized description if the generator draws it, or raise an error.
proc ::danis::magic::stack::check {params} {
    set p [::danis::desc::normalize $params]
    if {[dict get $p topology] ne "A" || [dict get $p f] != 1 || [dict get $p copies] != 1} {
        error "danis: the generator draws topology A with f = 1 and one copy so far;\
            [::danis::desc::cellname $p] is not drawn yet"
    }
    return $p
}

# Draw the cell described by params into the current (empty) edit cell. Returns its bounding box, um.
proc ::danis::magic::stack::draw {params} {
    variable rule
    variable layers
    variable extent {}
    set p [check $params]
    dict with p {}
    dict with rule {}
    set lay [dict get $layers $device]
    set wd [::danis::desc::width_um $p]
    set l $lunit

    # Diffusion strip, with the source contact at the left and the drain contact at the right.
    set x0 $diff_cont
    set gx0 [expr {$x0 + $cont + $gate_cont}]
    set gates {}
    for {set i 0} {$i < $n} {incr i} {
        set gl [expr {$gx0 + $i * ($l + $poly_space)}]
        lappend gates [list $gl [expr {$gl + $l}]]
    }
    set gxr [lindex $gates end 1]
    set dx0 [expr {$gxr + $gate_cont}]
    set xd [expr {$dx0 + $cont + $diff_cont}]
    rect [dict get $lay diff] 0 0 $xd $wd
    set cy0 $diff_cont
    set cy1 [expr {$wd - $diff_cont}]
    rect [dict get $lay cont] $x0 $cy0 [expr {$x0 + $cont}] $cy1
    rect [dict get $lay cont] $dx0 $cy0 [expr {$dx0 + $cont}] $cy1

    # Gates, their end caps, and the poly bar that joins them above the strip.
    # The bar sits high enough that the poly contact keeps pc_diff from the diffusion, and that the
    # gate's local interconnect keeps li_space from the source and drain straps below it.
    set barh [expr {$cont + 2 * $poly_cont}]
    set sdtop [expr {$wd - $diff_cont + $li_cont}]
    set bar0 [expr {max($wd + $endcap, $wd + $pc_diff - $poly_cont, \
        $sdtop + $li_space + $li_cont - $poly_cont)}]
    set gmid [expr {([lindex $gates 0 0] + $gxr) / 2.0}]
    set bx0 [expr {min([lindex $gates 0 0], $gmid - $barh / 2.0)}]
    set bx1 [expr {max($gxr, $gmid + $barh / 2.0)}]
    foreach g $gates {
        lassign $g gl gr
        rect poly $gl [expr {-$endcap}] $gr [expr {$bar0 + $barh}]
        rect [dict get $lay gate] $gl 0 $gr $wd
    }
    rect poly $bx0 $bar0 $bx1 [expr {$bar0 + $barh}]
    set gy [expr {$bar0 + $barh / 2.0}]
    square pc $gmid $gy
    rect li [expr {$gmid - $cont / 2.0}] [expr {$gy - $cont / 2.0 - $li_cont}] \
        [expr {$gmid + $cont / 2.0}] [expr {$gy + $cont / 2.0 + $li_cont}]
    set gpy [expr {$gy + $cont + $li_cont + $li_space}]
    rect li [expr {$gmid - $cont / 2.0}] $gy [expr {$gmid + $cont / 2.0}] $gpy
    set gpad [m1pad $gmid $gpy]

    # Source and drain: local interconnect down from the contacts to metal 1 pads below the strip.
    set py [expr {-$endcap - $li_space - $cont / 2.0 - $li_cont}]
    set pads {}
    foreach cx [list [expr {$x0 + $cont / 2.0}] [expr {$dx0 + $cont / 2.0}]] {
        rect li [expr {$cx - $cont / 2.0}] $py [expr {$cx + $cont / 2.0}] [expr {$cy1 + $li_cont}]
        lappend pads [m1pad $cx $py]
    }
    lassign $pads spad dpad

    # Internal nodes: labels on the uncontacted diffusion between two gates.
    for {set i 1} {$i < $n} {incr i} {
        set xl [lindex $gates [expr {$i - 1}] 1]
        set xr [lindex $gates $i 0]
        tag n$i [dict get $lay diff] [list $xl 0 $xr $wd]
    }

    # Tap ring: its inner edge tap_space beyond everything drawn so far.
    lassign [bounds] ix0 iy0 ix1 iy1
    set ix0 [expr {$ix0 - $tap_space}]
    set iy0 [expr {$iy0 - $tap_space}]
    set ix1 [expr {$ix1 + $tap_space}]
    set iy1 [expr {$iy1 + $tap_space}]
    set ox0 [expr {$ix0 - $ring_width}]
    set oy0 [expr {$iy0 - $ring_width}]
    set ox1 [expr {$ix1 + $ring_width}]
    set oy1 [expr {$iy1 + $ring_width}]
    foreach side [list \
        [list $ox0 $oy0 $ox1 $iy0 h] [list $ox0 $iy1 $ox1 $oy1 h] \
        [list $ox0 $oy0 $ix0 $oy1 v] [list $ix1 $oy0 $ox1 $oy1 v]] {
        lassign $side x1 y1 x2 y2 dir
        rect [dict get $lay tap] $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
        if {$dir eq "h"} {
            rect [dict get $lay tapc] [expr {$x1 + $ring_end}] $y1 [expr {$x2 - $ring_end}] $y2
        } else {
            rect [dict get $lay tapc] $x1 [expr {$y1 + $ring_end}] $x2 [expr {$y2 - $ring_end}]
        }
    }
    set bx [expr {($ox0 + $ox1) / 2.0}]
    set by [expr {($oy0 + $iy0) / 2.0}]
    square mcon $bx $by
    # The bulk pad stays within the ring's width (enclosure m1_edge across it) and is long enough
    # along it for metal 1's least area.
    set bpad [list [expr {$bx - $m1_half}] [expr {$by - $cont / 2.0 - $m1_edge}] \
        [expr {$bx + $m1_half}] [expr {$by + $cont / 2.0 + $m1_edge}]]
    rect metal1 {*}$bpad
    set well [dict get $lay well]
    if {$well ne ""} {
        rect $well [expr {$ox0 - $well_tap}] [expr {$oy0 - $well_tap}] \
            [expr {$ox1 + $well_tap}] [expr {$oy1 + $well_tap}]
    }

    # Ports, in the subcircuit's order D G S B.
    tag D metal1 $dpad 1
    tag G metal1 $gpad 2
    tag S metal1 $spad 3
    tag B metal1 $bpad 4
    return [bounds]
}

# Bounding box of all painted so far in this cell, um.
proc ::danis::magic::stack::bounds {} {
    variable extent
    return $extent
}
