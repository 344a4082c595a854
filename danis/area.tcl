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
# Test size-5.1 holds it equal to the outline the generator reports for every cell of the library.
# Implants that Magic adds at GDS output are not counted.

package require danis::desc

namespace eval ::danis::area {
    namespace export outline um2
}

# {width height} in um.
proc ::danis::area::outline {params} {
    set p [::danis::desc::normalize $params]
    dict with p {}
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
        if {[dict get $count $end] == 1 && $end in {S D} && $copies == 1} {
            set overhang [expr {$overhang + 0.04}]
        }
    }
    set well [expr {[string match p* $device] ? 0.36 : 0.0}]
    set width [expr {$copies * $strip + ($copies - 1) * 0.27 + $overhang + 1.14 + $well}]
    set wd [expr {$w * $::danis::desc::wmin}]
    set above [expr {($dummies ? 0.34 : 0.19) + 0.75}]
    set below [expr {0.30 + ($levels - 1) * 0.37 + 0.165 + ($dummies ? 0.50 : 0.0)}]
    set height [expr {$wd + $above + $below + 1.14 + $well}]
    return [list [expr {round($width * 1000) / 1000.0}] [expr {round($height * 1000) / 1000.0}]]
}

proc ::danis::area::um2 {params} {
    lassign [outline $params] width height
    return [expr {$width * $height}]
}

package provide danis::area 0.1
