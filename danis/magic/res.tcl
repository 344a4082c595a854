# danis::magic::res -- draws a poly resistor in Magic from its description (danis::res).
#
# The segments stand side by side, pitch = body width + res_space, each a straight xhigh_po body
# (xpolyres) with a poly contact head (xpolycontact, head long) at each end, local-interconnect
# contacts (mcon) along the head and a metal 1 pad over them. Metal 1 joins segment k to k + 1 at the
# top for odd k and at the bottom for even k, so that the segments run in series from P (the first
# segment's bottom) to M (the last segment's free end). A p+ substrate tap (psubdiff under local
# interconnect and metal 1) runs below the segments, tap_gap from the heads, and carries VSS.
# Dimensions follow the kit's xhigh_po rules: heads 2.16 um long (licon.1c with li.5), 0.48 um
# between resistors and from them to diffusion.

namespace eval ::danis::magic::res {
    namespace export draw
    variable here [file dirname [file normalize [info script]]]
    variable rule {
        head        2.16
        cont_side   0.08
        cont_end    0.09
        m1_enc      0.03
        m1_end      0.06
        res_space   0.48
        tap_gap     0.60
        tap_width   0.41
        cont        0.17
        tap_end     0.45
    }
}
source [file join $::danis::magic::res::here .. res.tcl]
source [file join $::danis::magic::res::here paint.tcl]
namespace eval ::danis::magic::res {
    namespace import ::danis::magic::paint::*
}

# Draw the resistor of description d into the edit cell; return its bounding box in um.
proc ::danis::magic::res::draw {d} {
    variable rule
    dict with rule {}
    set d [::danis::res::check $d]
    set w [dict get [::danis::res::kitentry [dict get $d device]] w]
    set n [dict get $d segments]
    set body [expr {[dict get $d l] - $::danis::res::lend}]
    set pitch [expr {$w + $res_space}]
    set top [expr {$body + $head}]
    # Each head's metal 1 pad, {x1 y1 x2 y2}, by segment and end.
    set pads [dict create]
    for {set k 0} {$k < $n} {incr k} {
        set x1 [expr {$k * $pitch}]
        set x2 [expr {$x1 + $w}]
        rect xpolyres $x1 0 $x2 $body
        foreach {end y1 y2} [list bottom [expr {-$head}] 0 top $body $top] {
            rect xpolycontact $x1 $y1 $x2 $y2
            set c [list [expr {$x1 + $cont_side}] [expr {$y1 + $cont_end}] [expr {$x2 - $cont_side}] \
                [expr {$y2 - $cont_end}]]
            rect mcon {*}$c
            lassign $c a b c2 e
            set pad [list [expr {$a - $m1_enc}] [expr {$b - $m1_end}] [expr {$c2 + $m1_enc}] [expr {$e + $m1_end}]]
            rect metal1 {*}$pad
            dict set pads $k $end $pad
        }
    }
    # Joins: segment k (from 0) to k + 1 at the top when k is even, at the bottom when k is odd.
    for {set k 0} {$k < $n - 1} {incr k} {
        set end [expr {$k % 2 == 0 ? "top" : "bottom"}]
        lassign [dict get $pads $k $end] a b - e
        lassign [dict get $pads [expr {$k + 1}] $end] - - c2 -
        rect metal1 $a $b $c2 $e
    }
    # The substrate tap below the heads.
    set width [expr {($n - 1) * $pitch + $w}]
    set ty2 [expr {-$head - $tap_gap}]
    set ty1 [expr {$ty2 - $tap_width}]
    rect psubdiff 0 $ty1 $width $ty2
    rect li 0 $ty1 $width $ty2
    rect metal1 0 $ty1 $width $ty2
    set ym [expr {($ty1 + $ty2) / 2.0}]
    set h [expr {$cont / 2.0}]
    if {$width > 2 * $tap_end + $cont} {
        rect psubdiffcont $tap_end [expr {$ym - $h}] [expr {$width - $tap_end}] [expr {$ym + $h}]
        rect mcon $tap_end [expr {$ym - $h}] [expr {$width - $tap_end}] [expr {$ym + $h}]
    } else {
        set xm [expr {$width / 2.0}]
        rect psubdiffcont [expr {$xm - $h}] [expr {$ym - $h}] [expr {$xm + $h}] [expr {$ym + $h}]
        rect mcon [expr {$xm - $h}] [expr {$ym - $h}] [expr {$xm + $h}] [expr {$ym + $h}]
    }
    # Ports: P on the first segment's bottom pad, M on the last segment's free end, VSS on the tap.
    set last [expr {$n - 1}]
    set mend [expr {$last % 2 == 0 ? "top" : "bottom"}]
    if {$n == 1} {set mend top}
    tag P metal1 [dict get $pads 0 bottom] 1
    tag M metal1 [dict get $pads $last $mend] 2
    tag VSS metal1 [list 0 $ty1 $width $ty2] 3
    return [list 0 $ty1 $width $top]
}
