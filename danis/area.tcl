# danis::area -- the drawn outline of a stack cell, from the generator's own dimensions.
#
# Topology A with one finger and one copy (what danis/magic/stack.tcl draws today):
#   width  = diffusion + 2 x (tap space 0.34 + ring 0.23) = 2 x 0.29 + N L + (N - 1) x 0.21 + 1.14 um
#   height = W + 0.63 (source and drain pads below) + 0.94 (gate pad above) + 1.14 (ring) = W + 2.71 um
# and a pfet's n-well adds 0.18 um on each side. Implants that Magic adds at GDS output are not counted.
# Other topologies, fingers and copies are an error until the generator draws them.

package require danis::desc

namespace eval ::danis::area {
    namespace export outline um2
}

# {width height} in um.
proc ::danis::area::outline {params} {
    set p [::danis::desc::normalize $params]
    dict with p {}
    if {$topology ne "A" || $f != 1 || $copies != 1} {
        error "danis: no area model for [::danis::desc::cellname $p]: the generator draws topology A,\
            one finger, one copy so far"
    }
    set well [expr {[string match p* $device] ? 0.36 : 0.0}]
    set diffusion [expr {0.58 + $n * $lunit + ($n - 1) * 0.21}]
    set width [expr {$diffusion + 1.14 + $well}]
    set height [expr {$w * $::danis::desc::wmin + 2.71 + $well}]
    return [list [expr {round($width * 1000) / 1000.0}] [expr {round($height * 1000) / 1000.0}]]
}

proc ::danis::area::um2 {params} {
    lassign [outline $params] width height
    return [expr {$width * $height}]
}

package provide danis::area 0.1
