# danis::area -- the drawn outline of a stack cell, from the generator's dimensions (step 3).
#
# The model counts the row that the generator draws (danis::desc::row) and adds up its rules, um:
#   width   each copy: contacted regions 0.29, uncontacted ones 0.21, gates L; copies 0.27 apart;
#           a track of one contact at a strip's end reaches 0.04 past it (metal 1's least area);
#           then 2 x (tap space 0.34 + ring 0.23), and 2 x 0.18 of n-well for pfet
#   height  W, plus above it the poly bar (0.19 over W, or 0.34 where dummies' end caps need room)
#           and the gate's contact and pad (0.75); below it the tracks (0.30 to the first, 0.37 a
#           level after it, 0.165 below the last), and 0.50 more for the dummies' contacts;
#           then 2 x (0.34 + 0.23), and 2 x 0.18 of n-well for pfet
#   rows    more than eight copies are rows of the widest row's width (danis::desc::copyrows), each
#           of the height above, 0.34 + 0.23 + 0.34 apart (a tap strip between two), with the lanes
#           that join them 1.46 wide at the left
# Test size-5.1 holds it equal to the outline the generator reports for every cell of the library.
# Implants that Magic adds at GDS output are not counted.

package require danis::desc

namespace eval ::danis::area {
    namespace export outline um2
}

# {width height} in um, of a checked description.
proc ::danis::area::outline {params} {
    set p [::danis::desc::normalize $params]
    dict with p {}
    return [of $device $topology $n $f $w $lunit $copies]
}

# {width height} in um of the cell of these parameters, which the caller has checked. The sizer asks
# for many: the row of one copy is measured once a device, topology, n, f, w and unit length.
proc ::danis::area::of {device topology n f w lunit copies} {
    variable rows
    set key [list $device $topology $n $f $w $lunit]
    if {![info exists rows($key)]} {
        set rows($key) [row $device $topology $n $f $w $lunit]
    }
    lassign $rows($key) strip overhang inner well
    set counts [::danis::desc::copyrows $copies]
    set widest [lindex $counts 0]
    set lanes [expr {[llength $counts] > 1 ? 1.46 : 0.0}]
    set width [expr {$widest * $strip + ($widest - 1) * 0.27 + ($copies == 1 ? $overhang : 0.0) \
        + $lanes + 1.14 + $well}]
    set height [expr {[llength $counts] * $inner + ([llength $counts] - 1) * 0.91 + 1.14 + $well}]
    return [list [expr {round($width * 1000) / 1000.0}] [expr {round($height * 1000) / 1000.0}]]
}

# The measures of one copy's row: {strip overhang inner well}, um: the strip's length, how far a
# single copy's end tracks reach past it, the row's height inside the ring, and the n-well's margin.
proc ::danis::area::row {device topology n f w lunit} {
    set row [::danis::desc::row $topology $n $f]
    set count [dict create]
    foreach item $row {
        if {[lindex $item 0] eq "region"} {dict incr count [lindex $item 1]}
    }
    set strip 0.0
    set levels 2
    set dummies 0
    set contacted {}
    foreach item $row {
        lassign $item kind what
        if {$kind eq "gate"} {
            set strip [expr {$strip + $lunit}]
            if {$what eq "dummy"} {set dummies 1}
            continue
        }
        if {$what in {S D} || [dict get $count $what] > 1} {
            set strip [expr {$strip + 0.29}]
            if {$what ni {S D} && $what ni $contacted} {
                lappend contacted $what
                incr levels
            }
        } else {
            set strip [expr {$strip + 0.21}]
        }
    }
    # A track of a single contact at a strip's end is 0.37 long about a contact 0.145 from the end.
    set overhang 0.0
    foreach end [list [lindex $row 0 1] [lindex $row end 1]] {
        if {[dict get $count $end] == 1 && $end in {S D}} {
            set overhang [expr {$overhang + 0.04}]
        }
    }
    set well [expr {[string match p* $device] ? 0.36 : 0.0}]
    set wd [expr {$w * $::danis::desc::wmin}]
    set above [expr {($dummies ? 0.34 : 0.19) + 0.75}]
    set below [expr {0.30 + ($levels - 1) * 0.37 + 0.165 + ($dummies ? 0.50 : 0.0)}]
    return [list $strip $overhang [expr {$wd + $above + $below}] $well]
}

# The drain's drawn diffusion, all copies: {area perimeter dummies}, in um2, um and a count.
#   area       the D regions of the row, each 0.29 um (a contacted region) by W
#   perimeter  their edges that are not gate edges: both ends of a region, and W more where the region
#              ends the strip (the junction's gate edge is the model's own, so it is left out)
#   dummies    dummy gates with D on both sides (topology B's end dummies beside D)
# Test area-2.1 holds the area and perimeter to Magic's extraction of the library cells.
proc ::danis::area::drain {params} {
    variable drains
    if {![info exists drains($params)]} {
        set drains($params) [drain_of $params]
    }
    return $drains($params)
}

proc ::danis::area::drain_of {params} {
    set p [::danis::desc::normalize $params]
    dict with p {}
    set row [::danis::desc::row $topology $n $f]
    set wd [expr {$w * $::danis::desc::wmin}]
    set area 0.0
    set perimeter 0.0
    set dummies 0
    set last [expr {[llength $row] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $row $k] kind what
        if {$kind eq "region" && $what eq "D"} {
            set area [expr {$area + 0.29 * $wd}]
            set perimeter [expr {$perimeter + 2 * 0.29 + ($k == 0 || $k == $last ? $wd : 0.0)}]
        } elseif {$kind eq "gate" && $what eq "dummy"
                && [lindex $row $k-1 1] eq "D" && [lindex $row $k+1 1] eq "D"} {
            incr dummies
        }
    }
    return [list [expr {$copies * $area}] [expr {$copies * $perimeter}] [expr {$copies * $dummies}]]
}

proc ::danis::area::um2 {params} {
    lassign [outline $params] width height
    return [expr {$width * $height}]
}

package provide danis::area 0.1
