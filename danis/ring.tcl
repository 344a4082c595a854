# danis::ring -- is a guard ring of tap closed around a set of devices? The geometry of the ring query.
#
# The query (danis/magic/ringcheck.tcl) loads a layout in Magic, takes the devices' outline from the
# instances of the kit's PNP cells and the tap rectangles from the layout's own paint, and asks here:
#   closure  the plane outside the tap is cut into cells on every rectangle's edges; a flood from the
#            devices' outline through cells free of tap must not reach the plane's border. This finds
#            a gap of any width, down to one grid step, and a gap at a corner.
#   sides    for each side of the outline, the tap wholly beyond that side, projected on it, must
#            cover the side: what it leaves uncovered names the gap or the missing side.
# Coordinates are integers of Magic's internal grid (5 nm under the kit's scalegrid 1 2).
#
# This file is plain Tcl 8.6 with no package dependencies, so that Magic's interpreter can source it too.

namespace eval ::danis::ring {
    namespace export magrects enclose
    # Internal grid steps a um.
    variable perum 200
}

# The rectangles of each of layers in the text of a .mag file, in internal grid steps: a dict layer ->
# list of {x1 y1 x2 y2}. A text that is no Magic layout, or a rect line that does not parse, is an
# error.
proc ::danis::ring::magrects {text layers} {
    set lines [split $text \n]
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "not a Magic layout: the first line is \"[lindex $lines 0]\", not \"magic\""
    }
    if {[lsearch -exact [lmap l $lines {string trim $l}] "<< end >>"] < 0} {
        error "not a whole Magic layout: no \"<< end >>\" line"
    }
    # magscale a b: b/a file units a lambda; a lambda is 2 internal steps.
    set factor 2
    set out [dict create]
    foreach layer $layers {
        dict set out $layer {}
    }
    set layer ""
    set n 0
    foreach line $lines {
        incr n
        if {[regexp {^magscale\s+(\d+)\s+(\d+)\s*$} $line -> a b]} {
            if {$a <= 0 || $b <= 0 || (2 * $a) % $b != 0} {
                error "line $n: magscale $a $b does not map onto the 5 nm grid"
            }
            set factor [expr {2 * $a / $b}]
        } elseif {[regexp {^<< (\S+) >>$} $line -> layer]} {
        } elseif {[string match "use *" $line]} {
            set layer ""
        } elseif {[string match "rect *" $line] && $layer in $layers} {
            if {![regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> x1 y1 x2 y2]
                    || $x2 <= $x1 || $y2 <= $y1} {
                error "line $n: a rect of $layer does not parse: \"$line\""
            }
            dict lappend out $layer [list [expr {$x1 * $factor}] [expr {$y1 * $factor}] \
                [expr {$x2 * $factor}] [expr {$y2 * $factor}]]
        }
    }
    return $out
}

# Does tap (a list of rectangles) enclose box (x1 y1 x2 y2)? Returns a dict:
#   closed  1 or 0
#   exit    where a path from the box first leaves the tap's outline, {x y side} in um ({} if closed)
#   sides   for left, bottom, right, top: the ranges of that side, in um, that no tap beyond it covers
proc ::danis::ring::enclose {tap box} {
    variable perum
    lassign $box bx1 by1 bx2 by2
    set sides [dict create]
    foreach side {left bottom right top} {
        dict set sides $side [uncovered $tap $box $side]
    }
    if {[llength $tap] == 0} {
        return [dict create closed 0 exit {} sides $sides]
    }
    # The cells: every edge of the tap and the box, and a margin beyond all of them.
    set xs [list $bx1 $bx2]
    set ys [list $by1 $by2]
    foreach r $tap {
        lassign $r x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    # A cell is tap if its centre lies in a tap rectangle (doubled coordinates keep integers).
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {[lindex $xs $i] + [lindex $xs [expr {$i + 1}]]}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {[lindex $ys $j] + [lindex $ys [expr {$j + 1}]]}]
            set solid($i,$j) 0
            foreach r $tap {
                lassign $r x1 y1 x2 y2
                if {2 * $x1 < $cx && $cx < 2 * $x2 && 2 * $y1 < $cy && $cy < 2 * $y2} {
                    set solid($i,$j) 1
                    break
                }
            }
            if {!$solid($i,$j) && 2 * $bx1 < $cx && $cx < 2 * $bx2 && 2 * $by1 < $cy && $cy < 2 * $by2} {
                set from($i,$j) {}
                lappend queue [list $i $j]
            }
        }
    }
    # Flood, breadth first, through free cells; stop at the first cell on the border.
    set escape {}
    while {[llength $queue] > 0 && $escape eq ""} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
                set escape $cell
                break
            }
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {!$solid($a,$b) && ![info exists from($a,$b)]} {
                    set from($a,$b) $cell
                    lappend next [list $a $b]
                }
            }
        }
        set queue $next
    }
    if {$escape eq ""} {
        return [dict create closed 1 exit {} sides $sides]
    }
    # Walk back from the border to the last cell outside the tap's outline whose parent is inside
    # it: there the path crosses the ring's line.
    lassign [outline $tap] tx1 ty1 tx2 ty2
    set path [list $escape]
    while {[set p $from([join [lindex $path end] ,])] ne ""} {
        lappend path $p
    }
    set crossing [lindex $path end]
    foreach cell $path {
        lassign $cell i j
        set x1 [lindex $xs $i]
        set x2 [lindex $xs [expr {$i + 1}]]
        set y1 [lindex $ys $j]
        set y2 [lindex $ys [expr {$j + 1}]]
        if {$x2 <= $tx1 || $x1 >= $tx2 || $y2 <= $ty1 || $y1 >= $ty2} {
            set crossing $cell
        } else {
            break
        }
    }
    lassign $crossing i j
    set x [expr {([lindex $xs $i] + [lindex $xs [expr {$i + 1}]]) / 2.0}]
    set y [expr {([lindex $ys $j] + [lindex $ys [expr {$j + 1}]]) / 2.0}]
    if {[lindex $xs [expr {$i + 1}]] <= $tx1} {
        set side left
    } elseif {[lindex $xs $i] >= $tx2} {
        set side right
    } elseif {[lindex $ys [expr {$j + 1}]] <= $ty1} {
        set side bottom
    } else {
        set side top
    }
    set exit [list [expr {$x / $perum}] [expr {$y / $perum}] $side]
    return [dict create closed 0 exit $exit sides $sides]
}

# The bounding box of a list of rectangles.
proc ::danis::ring::outline {rects} {
    lassign [lindex $rects 0] a b c d
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set a [expr {min($a, $x1)}]
        set b [expr {min($b, $y1)}]
        set c [expr {max($c, $x2)}]
        set d [expr {max($d, $y2)}]
    }
    return [list $a $b $c $d]
}

# The ranges of one side of box, in um, that no tap rectangle wholly beyond that side covers.
proc ::danis::ring::uncovered {tap box side} {
    variable perum
    lassign $box bx1 by1 bx2 by2
    if {$side in {left right}} {
        set lo $by1
        set hi $by2
    } else {
        set lo $bx1
        set hi $bx2
    }
    set spans {}
    foreach r $tap {
        lassign $r x1 y1 x2 y2
        switch -- $side {
            left   {set beyond [expr {$x2 <= $bx1}]; set s [list $y1 $y2]}
            right  {set beyond [expr {$x1 >= $bx2}]; set s [list $y1 $y2]}
            bottom {set beyond [expr {$y2 <= $by1}]; set s [list $x1 $x2]}
            top    {set beyond [expr {$y1 >= $by2}]; set s [list $x1 $x2]}
        }
        if {$beyond} {
            lappend spans $s
        }
    }
    set out {}
    set at $lo
    foreach s [lsort -integer -index 0 $spans] {
        lassign $s a b
        if {$a > $at && $at < $hi} {
            lappend out [list [expr {double($at) / $perum}] [expr {double(min($a, $hi)) / $perum}]]
        }
        set at [expr {max($at, $b)}]
    }
    if {$at < $hi} {
        lappend out [list [expr {double($at) / $perum}] [expr {double($hi) / $perum}]]
    }
    return $out
}

# The words of a result for one layer name: "" when closed, else what is open.
proc ::danis::ring::describe {result layer} {
    if {[dict get $result closed]} {
        return ""
    }
    set words {}
    dict for {side ranges} [dict get $result sides] {
        if {[llength $ranges] == 0} continue
        set axis [expr {$side in {left right} ? "y" : "x"}]
        set parts [lmap r $ranges {format "%s = %.3f to %.3f um" $axis {*}$r}]
        lappend words "no $layer beyond the $side side over [join $parts {, }]"
    }
    set exit [dict get $result exit]
    if {[llength $exit] == 3} {
        lappend words [format "a path from the devices leaves the ring's outline on its %s side at\
            (%.3f, %.3f) um" [lindex $exit 2] [lindex $exit 0] [lindex $exit 1]]
    }
    return [join $words "; "]
}

package provide danis::ring 0.1
