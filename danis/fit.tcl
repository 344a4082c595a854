# danis::fit -- predictions from the characterisation tables (build/char).
#
# The lookup reads the I-V grid of a device and unit length and predicts the drain current of a stack
# of one finger width and depth at any abs(Vgs), abs(Vds) inside the grid: linear in log(Id) along Vgs
# (so that the subthreshold exponential is followed between points) and linear in Id along Vds. The
# grid is keyed by process corner and temperature; a point off the grid, a width not on the list or a
# depth not characterised is an error, never an extrapolation. Fingers and copies multiply the
# current of one finger: channel = M x F x Id(finger).
#
# The drawn cell has more on its drain than the stack of the grid: the drain regions' junctions and
# the dummies whose both ends sit on D (topology B's end dummies). Their currents come from the
# diffusion table of the same characterisation run, at the drain's abs(Vds) over the bulk, with the
# areas, perimeters and dummies of the generator's own row (danis::area::drain). The prediction of a
# drawn cell is id = channel + drawn.

package require danis::table
package require danis::desc
package require danis::char
package require danis::area

namespace eval ::danis::fit {
    namespace export id rout load
    # Loaded grids: (device,lunit) -> dict corner -> {vgs list, vds list, stack -> current matrix}.
    variable grids
    array set grids {}
    variable coefficients
    array set coefficients {}
    variable diffusion
    array set diffusion {}
    variable chardir build/char
}

# The path of a characterisation table of a device and unit length: the grid, or the table of the
# given suffix (_diffusion, _matching).
proc ::danis::fit::tablepath {device lunit {suffix ""}} {
    variable chardir
    return [file join $chardir ${device}_[::danis::char::ltag $lunit]$suffix.tsv]
}

# Load (once) the grid of a device and unit length.
proc ::danis::fit::load {device lunit} {
    variable grids
    set key $device,$lunit
    if {[info exists grids($key)]} {
        return $grids($key)
    }
    set path [tablepath $device $lunit]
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

# The two grid values that bracket x, x's fraction between them, and the first one's index.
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
    return [list $a $b [expr {($x - $a) / ($b - $a)}] $i]
}

# Drain current (A) of the drawn cell described by params at abs(vgs), abs(vds), process and
# temperature: the stack's channel and the currents of its drawn drain diffusions.
proc ::danis::fit::id {params process temp vgs vds} {
    return [expr {[channel $params $process $temp $vgs $vds] + [drawn $params $process $temp $vds]}]
}

# Channel current (A) of the stack alone, as the grid holds it: M x F x Id(finger).
proc ::danis::fit::channel {params process temp vgs vds} {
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

# Load (once) the diffusion table of a device and unit length: corner -> {v list, dummy currents of
# each finger width a v, junction current per um2 a v, per um a v}.
proc ::danis::fit::load_diffusion {device lunit} {
    variable diffusion
    set key $device,$lunit
    if {[info exists diffusion($key)]} {
        return $diffusion($key)
    }
    set path [tablepath $device $lunit _diffusion]
    set t [::danis::table::read $path process]
    set columns [dict get $t columns]
    set widths {}
    foreach column [lrange $columns 3 end-2] {
        if {![regexp {^dummy_w(\d+)$} $column -> w]} {
            error "danis: $path has a column $column where a dummy's width was expected"
        }
        lappend widths $w
    }
    set lists [dict create]
    foreach row [dict get $t rows] {
        set rest [lassign $row process temp v]
        set corner [list $process $temp]
        dict lappend lists [list $corner v] $v
        dict lappend lists [list $corner dummies] [lrange $rest 0 end-2]
        dict lappend lists [list $corner area] [lindex $rest end-1]
        dict lappend lists [list $corner perimeter] [lindex $rest end]
    }
    set data [dict create]
    dict for {pair values} $lists {
        dict set data {*}$pair $values
    }
    set diffusion($key) [dict create widths $widths corners $data path $path]
    return $diffusion($key)
}

# Current (A) of the drawn drain diffusions of a cell at abs(vds): its dummies with both ends on D,
# and its drain junctions by area and perimeter, linear in abs(Vds) between the table's points.
proc ::danis::fit::drawn {params process temp vds} {
    set p [::danis::desc::normalize $params]
    set table [load_diffusion [dict get $p device] [dict get $p lunit]]
    set corner [list $process $temp]
    if {![dict exists $table corners $corner]} {
        error "danis: [dict get $table path] has no rows at $process, $temp C"
    }
    set c [dict get $table corners $corner]
    lassign [bracket [dict get $c v] $vds "abs(Vds)"] v0 v1 fv i0
    set i1 [expr {$i0 + 1}]
    set column [lsearch -exact [dict get $table widths] [dict get $p w]]
    if {$column < 0} {
        error "danis: [dict get $table path] has no dummy of w = [dict get $p w] x Wmin"
    }
    lassign [::danis::area::drain $p] area perimeter dummies
    set out {}
    foreach i [list $i0 $i1] {
        lappend out [expr {$dummies * [lindex [dict get $c dummies] $i $column]
            + $area * [lindex [dict get $c area] $i] + $perimeter * [lindex [dict get $c perimeter] $i]}]
    }
    return [expr {[lindex $out 0] + $fv * ([lindex $out 1] - [lindex $out 0])}]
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

# Gate voltage abs(Vgs) at which the stack carries current at abs(Vds) = vds; with vds "diode", at
# abs(Vds) = abs(Vgs), as in a mirror's input. Bisection over the grid's Vgs range; a current the
# grid cannot reach is an error.
proc ::danis::fit::vgs_for {params process temp current vds} {
    set p [::danis::desc::normalize $params]
    set grid [load [dict get $p device] [dict get $p lunit]]
    set corner [list $process $temp]
    if {![dict exists $grid corners $corner]} {
        error "danis: no table at $process, $temp C"
    }
    set values [dict get $grid corners $corner vgs]
    # From the second grid Vgs: at the first, 0 V, a diode carries no current to bracket.
    set lo 1
    set hi [expr {[llength $values] - 1}]
    set ilo [at_vgs $p $process $temp [lindex $values $lo] $vds]
    set ihi [at_vgs $p $process $temp [lindex $values $hi] $vds]
    if {$current < $ilo || $current > $ihi} {
        error "danis: [format %.3g $current] A is outside what the stack carries at $process, $temp C\
            ([format %.3g $ilo] to [format %.3g $ihi] A)"
    }
    # The two neighbouring grid points that bracket the current, by halving over the points.
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        set i [at_vgs $p $process $temp [lindex $values $mid] $vds]
        if {$i < $current} {
            set lo $mid
            set ilo $i
        } else {
            set hi $mid
            set ihi $i
        }
    }
    # Between them the current is nearly exponential in Vgs: false position on log(Id) (the Illinois
    # form, which halves a side's weight when it is kept twice), to 0.1 uV; bisection where a side
    # carries no current.
    set a [lindex $values $lo]
    set b [lindex $values $hi]
    if {$ilo <= 0} {
        for {set k 0} {$k < 24} {incr k} {
            set x [expr {($a + $b) / 2.0}]
            if {[at_vgs $p $process $temp $x $vds] < $current} {set a $x} else {set b $x}
        }
        return [expr {($a + $b) / 2.0}]
    }
    set target [expr {log($current)}]
    set fa [expr {log($ilo) - $target}]
    set fb [expr {log($ihi) - $target}]
    set side 0
    set x $a
    for {set k 0} {$k < 60 && $b - $a > 1e-7} {incr k} {
        set x [expr {$fb == $fa ? ($a + $b) / 2.0 : $b - $fb * ($b - $a) / ($fb - $fa)}]
        set fx [expr {log([at_vgs $p $process $temp $x $vds]) - $target}]
        if {abs($fx) < 1e-9} {
            return $x
        }
        if {$fx < 0} {
            set a $x
            set fa $fx
            if {$side == -1} {set fb [expr {$fb / 2.0}]}
            set side -1
        } else {
            set b $x
            set fb $fx
            if {$side == 1} {set fa [expr {$fa / 2.0}]}
            set side 1
        }
    }
    return $x
}

# The current at abs(vgs), with the drain at abs(vds) or, for "diode", at abs(vgs).
proc ::danis::fit::at_vgs {params process temp vgs vds} {
    return [id $params $process $temp $vgs [expr {$vds eq "diode" ? $vgs : $vds}]]
}

# gm/ID (1/V) at abs(vgs), abs(vds): the slope of log(Id) along Vgs, over +-5 mV.
proc ::danis::fit::gm_id {params process temp vgs vds} {
    set h 0.005
    set a [id $params $process $temp [expr {$vgs - $h}] $vds]
    set b [id $params $process $temp [expr {$vgs + $h}] $vds]
    return [expr {(log($b) - log($a)) / (2 * $h)}]
}

# Square law in strong inversion, fitted at abs(Vds) = 1.8 V over abs(Vgs) 1.2 to 1.8 V on the
# grid's points: Id = K / 2 (Vgs - Vth)^2 (1 + lambda Vds), lambda from Id at 1.2 and 1.8 V with
# abs(Vgs) = 1.5 V. Returns K (A/V2), vth (V), lambda (1/V) and err_pct, the largest error of the
# fitted law at the points it was fitted to.
proc ::danis::fit::square_law {params process temp} {
    set p [::danis::desc::normalize $params]
    set grid [load [dict get $p device] [dict get $p lunit]]
    set corner [list $process $temp]
    if {![dict exists $grid corners $corner]} {
        error "danis: no table at $process, $temp C"
    }
    set xs {}
    set ys {}
    foreach v [dict get $grid corners $corner vgs] {
        if {$v >= 1.2 - 1e-9} {
            lappend xs $v
            lappend ys [expr {sqrt([id $p $process $temp $v 1.8])}]
        }
    }
    lassign [line $xs $ys] slope intercept
    set r [expr {[id $p $process $temp 1.5 1.8] / [id $p $process $temp 1.5 1.2]}]
    set lambda [expr {($r - 1.0) / (1.8 - 1.2 * $r)}]
    set vth [expr {-$intercept / $slope}]
    set k0 [expr {2.0 * $slope ** 2}]
    set kprime [expr {$k0 / (1.0 + 1.8 * $lambda)}]
    set worst 0.0
    foreach x $xs y $ys {
        set model [expr {$k0 / 2.0 * ($x - $vth) ** 2}]
        set worst [expr {max($worst, 100.0 * abs($model - $y ** 2) / $y ** 2)}]
    }
    return [dict create K $kprime vth $vth lambda $lambda err_pct $worst points [llength $xs]]
}

# Least-squares line through points: {slope intercept}.
proc ::danis::fit::line {xs ys} {
    set n [llength $xs]
    if {$n < 2} {
        error "danis: a line needs two points, got $n"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set d [expr {$n * $sxx - $sx * $sx}]
    if {$d == 0} {
        error "danis: the points have one abscissa; no line"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $d}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# Pelgrom coefficients of a device and unit length from its matching table: the mirror ratio's sigma
# over its mean
#   sigma^2 = 2 ((gm/ID)^2 A_VT^2 + A_beta^2) / (W L)   (W L: one stack's gate area, um2)
# fitted by least squares in A_VT^2 and A_beta^2 over both biases of every stack, gm/ID from the
# lookup at the input diode's bias. Rows whose sigma is over max_pct are left out: there the ratio is
# far from normal and the small-signal law does not hold. Returns avt (V um), abeta (um, as a
# fraction), rows (used), left (left out) and err_pct (largest relative error of sigma at the rows).
proc ::danis::fit::pelgrom {device lunit {max_pct 30.0}} {
    variable chardir
    variable coefficients
    set key [list $device $lunit $max_pct $chardir]
    if {[info exists coefficients($key)]} {
        return $coefficients($key)
    }
    set path [tablepath $device $lunit _matching]
    set t [::danis::table::read $path bias]
    set rows {}
    set left 0
    foreach row [dict get $t rows] {
        lassign $row w n bias iin samples mean sigma
        if {$sigma > $max_pct} {
            incr left
            continue
        }
        set params [dict create device $device n $n w $w lunit $lunit]
        set vgs [vgs_for $params tt 27 $iin diode]
        set g [gm_id $params tt 27 $vgs $vgs]
        set area [expr {$w * $::danis::desc::wmin * $n * $lunit}]
        lappend rows [list [expr {$g ** 2}] [expr {($sigma / 100.0) ** 2 * $area / 2.0}] $area $sigma $g]
    }
    if {[llength $rows] < 2} {
        error "danis: $path has [llength $rows] rows under $max_pct % sigma; the fit needs two"
    }
    # Normal equations of y = a x + b, with a = A_VT^2 and b = A_beta^2, both held at 0 or above.
    lassign [line [lmap r $rows {lindex $r 0}] [lmap r $rows {lindex $r 1}]] a b
    if {$a < 0} {
        set a 0.0
        set b [expr {([join [lmap r $rows {lindex $r 1}] +]) / double([llength $rows])}]
    }
    if {$b < 0} {
        set b 0.0
        set num 0.0; set den 0.0
        foreach r $rows {
            set num [expr {$num + [lindex $r 0] * [lindex $r 1]}]
            set den [expr {$den + [lindex $r 0] ** 2}]
        }
        set a [expr {$num / $den}]
    }
    set worst 0.0
    foreach r $rows {
        lassign $r g2 y area sigma
        set model [expr {100.0 * sqrt(2.0 * ($g2 * $a + $b) / $area)}]
        set worst [expr {max($worst, 100.0 * abs($model - $sigma) / $sigma)}]
    }
    set coefficients($key) [dict create avt [expr {sqrt($a)}] abeta [expr {sqrt($b)}] \
        rows [llength $rows] left $left err_pct $worst]
    return $coefficients($key)
}

# Predicted sigma over the mean (%) of a mirror's Iout/Iin: output and input stacks of the given gate
# areas (um2) at gm/ID g (1/V).
proc ::danis::fit::sigma_pct {coeff g area_out area_in} {
    set a [dict get $coeff avt]
    set b [dict get $coeff abeta]
    set per [expr {($g * $a) ** 2 + $b ** 2}]
    return [expr {100.0 * sqrt($per * (1.0 / $area_out + 1.0 / $area_in))}]
}

package provide danis::fit 0.1
