# danis::fit -- predictions from the characterisation tables (build/char).
#
# The lookup reads the I-V grid of a device and unit length and predicts the drain current of a stack
# of one finger width and depth at any abs(Vgs), abs(Vds) inside the grid: linear in log(Id) along Vgs
# (so that the subthreshold exponential is followed between points) and linear in Id along Vds. The
# grid is keyed by process corner and temperature; a point off the grid, a width not on the list or a
# depth not characterised is an error, never an extrapolation. Fingers and copies multiply the
# current of one finger: Id = M x F x Id(finger).

package require danis::table
package require danis::desc
package require danis::char

namespace eval ::danis::fit {
    namespace export id rout load
    # Loaded grids: (device,lunit) -> dict corner -> {vgs list, vds list, stack -> current matrix}.
    variable grids
    array set grids {}
    variable chardir build/char
}

# Load (once) the grid of a device and unit length.
proc ::danis::fit::load {device lunit} {
    variable grids
    variable chardir
    set key $device,$lunit
    if {[info exists grids($key)]} {
        return $grids($key)
    }
    set path [file join $chardir ${device}_[::danis::char::ltag $lunit].tsv]
    set t [::danis::table::read $path process]
    set columns [dict get $t columns]
    set stacks [lrange $columns 4 end]
    set data [dict create]
    foreach row [dict get $t rows] {
        set currents [lassign $row process temp vgs vds]
        set corner [list $process $temp]
        dict set data $corner points [list $vgs $vds] $currents
        dict set data $corner vgs $vgs 1
        dict set data $corner vds $vds 1
    }
    set grid [dict create stacks $stacks corners {}]
    dict for {corner d} $data {
        dict set grid corners $corner [dict create \
            vgs [lsort -real [dict keys [dict get $d vgs]]] \
            vds [lsort -real [dict keys [dict get $d vds]]] \
            points [dict get $d points]]
    }
    set grids($key) $grid
    return $grid
}

# The two grid values that bracket x, and x's fraction between them.
proc ::danis::fit::bracket {values x what} {
    set lo [lindex $values 0]
    set hi [lindex $values end]
    if {$x < $lo - 1e-9 || $x > $hi + 1e-9} {
        error "danis: $what = $x V is off the grid ($lo to $hi V); no extrapolation"
    }
    set i [lsearch -sorted -real -bisect $values $x]
    if {$i < 0} {set i 0}
    if {$i >= [llength $values] - 1} {set i [expr {[llength $values] - 2}]}
    set a [lindex $values $i]
    set b [lindex $values [expr {$i + 1}]]
    return [list $a $b [expr {($x - $a) / ($b - $a)}]]
}

# Drain current (A) of a stack described by params at abs(vgs), abs(vds), process and temperature.
proc ::danis::fit::id {params process temp vgs vds} {
    set p [::danis::desc::normalize $params]
    dict with p {}
    set grid [load $device $lunit]
    set corner [list $process $temp]
    if {![dict exists $grid corners $corner]} {
        error "danis: $device at $lunit um has no table at $process, $temp C"
    }
    set column [lsearch -exact [dict get $grid stacks] w${w}_n$n]
    if {$column < 0} {
        error "danis: $device at $lunit um has no table for w = $w x Wmin, n = $n"
    }
    set c [dict get $grid corners $corner]
    lassign [bracket [dict get $c vgs] $vgs "abs(Vgs)"] g0 g1 fg
    lassign [bracket [dict get $c vds] $vds "abs(Vds)"] d0 d1 fd
    set out {}
    foreach d [list $d0 $d1] {
        set i0 [value $c $g0 $d $column]
        set i1 [value $c $g1 $d $column]
        # Linear in log(Id) along Vgs where both ends conduct; linear where one is zero (Vds = 0).
        if {$i0 > 0 && $i1 > 0} {
            lappend out [expr {exp(log($i0) + $fg * (log($i1) - log($i0)))}]
        } else {
            lappend out [expr {$i0 + $fg * ($i1 - $i0)}]
        }
    }
    set finger [expr {[lindex $out 0] + $fd * ([lindex $out 1] - [lindex $out 0])}]
    return [expr {$copies * $f * $finger}]
}

proc ::danis::fit::value {c vgs vds column} {
    set key [list $vgs $vds]
    if {![dict exists $c points $key]} {
        error "danis: the grid has no point at abs(Vgs) = $vgs V, abs(Vds) = $vds V"
    }
    return [lindex [dict get $c points $key] $column]
}

# Output resistance (Ohm) over abs(Vds) from lo to hi at abs(vgs): (hi - lo) / (Id(hi) - Id(lo)).
proc ::danis::fit::rout {params process temp vgs lo hi} {
    set ilo [id $params $process $temp $vgs $lo]
    set ihi [id $params $process $temp $vgs $hi]
    if {$ihi <= $ilo} {
        error "danis: the current does not rise from $lo to $hi V; no output resistance"
    }
    return [expr {($hi - $lo) / ($ihi - $ilo)}]
}

package provide danis::fit 0.1
