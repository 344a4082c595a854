# danis::size -- sizes current sources and mirrors from the characterisation tables (step 2).
#
# A source spec is a dict (one `source NAME {...}` line of a spec file, or the command line):
#   device           nfet_01v8 | pfet_01v8 | nfet_01v8_lvt | pfet_01v8_lvt
#   kind             source (its gate from a diode of the same unit stack) or mirror (of another source)
#   current          the output current, A (a mirror may give `of NAME ratio R` instead)
#   vds              {lo hi}: the range of abs(Vds) over which the current and rout_min hold, V
#   rout_min         least output resistance over vds at the worst corner, Ohm
#   current_tol_pct  largest error of the output current over vds at the worst corner (default 10)
#   sigma_max_pct    largest random sigma of the mirror's Iout/Iin at tt, 27 C (optional)
#   leakage_max      largest abs(Id) at Vgs = 0, abs(Vds) = hi at the worst corner, A (optional)
#   lunit            the unit lengths allowed (default: the device's)
#   pin              fixes any of w, f, n, lunit, topology, copies
#   kit              the process kit (sky130A)
#
# Each candidate is a unit stack (finger width w, fingers f, depth n, unit length, topology, copies).
# The gate bias tracks the process as a mirror's does: at each corner the gate sits where a diode of
# the same unit stack carries the unit's current. At each of the tables' 15 corners the sizer predicts
# the output current over vds, the output resistance and the leakage; at tt, 27 C the sigma. Every
# bound is held at its worst corner (danis::worst), and of the candidates that meet them all it takes
# the least area, then the least n. Candidates: every listed finger width, depth 1 to 8, 1 to 4
# fingers, 1 to 8 copies, topologies A and B, each allowed unit length; area from danis::area.

package require danis::desc
package require danis::fit
package require danis::worst
package require danis::area
package require danis::util
package require danis::char

namespace eval ::danis::size {
    namespace export read_specs parse size
    variable keys {device kind current of ratio vds rout_min current_tol_pct sigma_max_pct
        leakage_max lunit pin kit}
    variable corners {}
    foreach process {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            lappend corners [list $process $temp]
        }
    }
    # Points of abs(Vds) at which the output current is predicted, between lo and hi.
    variable vds_points 4
}

# ---------------------------------------------------------------------------------------------
# Specs

# A number with an SI suffix: 20n, 0.5G, 1.5meg, 3.
proc ::danis::size::number {text what} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 M 1e6 G 1e9 T 1e12}
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(f|p|n|u|m|k|meg|M|G|T)$} $text -> value suffix]
            && [string is double -strict $value]} {
        return [expr {$value * [dict get $scale $suffix]}]
    }
    error "danis: $what = \"$text\" is not a number"
}

# Check a spec and fill in its defaults; names the source in every error.
proc ::danis::size::normalize {name spec} {
    variable keys
    if {[catch {dict size $spec}]} {
        error "danis: source $name: the spec must be a dict of key value pairs"
    }
    foreach key [dict keys $spec] {
        if {$key ni $keys} {
            error "danis: source $name: unknown key \"$key\" (known: [join $keys {, }])"
        }
    }
    set s [dict merge {kind source current_tol_pct 10 pin {} kit sky130A} $spec]
    if {![dict exists $s device]} {
        error "danis: source $name has no device"
    }
    set device [dict get $s device]
    set lunits [expr {[dict exists $::danis::desc::lunits $device] ?
        [dict get $::danis::desc::lunits $device] : {0.15}}]
    # The description's own checks: device and kit.
    if {[catch {::danis::desc::normalize [dict create device $device n 1 w 1 \
            lunit [lindex $lunits 0] kit [dict get $s kit]]} err]} {
        error "danis: source $name: [string range $err 7 end]"
    }
    if {[dict get $s kind] ni {source mirror}} {
        error "danis: source $name: kind \"[dict get $s kind]\" is neither source nor mirror"
    }
    if {[dict get $s kind] eq "mirror" && ![dict exists $s current]} {
        if {![dict exists $s of] || ![dict exists $s ratio]} {
            error "danis: source $name: a mirror needs a current, or `of` and `ratio`"
        }
    } elseif {![dict exists $s current]} {
        error "danis: source $name has no current"
    }
    foreach key {current ratio rout_min current_tol_pct sigma_max_pct leakage_max} {
        if {[dict exists $s $key]} {
            set v [number [dict get $s $key] "source $name: $key"]
            if {$v <= 0} {
                error "danis: source $name: $key must be above 0, got [dict get $s $key]"
            }
            dict set s $key $v
        }
    }
    if {![dict exists $s vds]} {
        error "danis: source $name has no vds {lo hi}"
    }
    set vds [split [string map {: { }} [dict get $s vds]]]
    if {[llength $vds] != 2} {
        error "danis: source $name: vds must be {lo hi}, got \"[dict get $s vds]\""
    }
    lassign [lmap v $vds {number $v "source $name: vds"}] lo hi
    if {$lo < 0.1 || $hi > 1.8 || $lo >= $hi} {
        error "danis: source $name: vds from $lo to $hi V is not inside 0.1 to 1.8 V with lo < hi"
    }
    dict set s vds [list $lo $hi]
    if {![dict exists $s lunit]} {
        dict set s lunit $lunits
    }
    foreach l [dict get $s lunit] {
        if {[catch {::danis::desc::normalize [dict create device $device n 1 w 1 lunit $l]} err]} {
            error "danis: source $name: [string range $err 7 end]"
        }
    }
    if {[catch {dict size [dict get $s pin]}]} {
        error "danis: source $name: pin must be a dict"
    }
    dict for {key value} [dict get $s pin] {
        if {$key ni {w f n lunit topology copies}} {
            error "danis: source $name: pin \"$key\" is not one of w, f, n, lunit, topology, copies"
        }
    }
    return $s
}

# Read a spec file: lines `source NAME {key value ...}`, as data in a safe interpreter. Returns the
# specs in file order as a list of {name spec}, each checked, with mirrors' currents resolved.
proc ::danis::size::read_specs {path} {
    if {![file readable $path]} {
        error "danis: cannot read the spec file $path"
    }
    set text [::danis::util::read_file $path]
    set safe [interp create -safe]
    variable collected {}
    interp alias $safe source {} [namespace current]::collect
    set failed [catch {$safe eval $text} err]
    interp delete $safe
    if {$failed} {
        error "danis: $path: $err"
    }
    set specs $collected
    if {[llength $specs] == 0} {
        error "danis: $path holds no source"
    }
    return [resolve $specs]
}

proc ::danis::size::collect {args} {
    variable collected
    if {[llength $args] != 2} {
        error "a source line is `source NAME {key value ...}`, got: source $args"
    }
    lappend collected $args
}

# Check every spec and give each mirror its current (ratio x the current of the source it mirrors).
proc ::danis::size::resolve {specs} {
    set out {}
    set currents [dict create]
    foreach pair $specs {
        lassign $pair name spec
        if {[dict exists $currents $name]} {
            error "danis: source $name is listed twice"
        }
        set s [normalize $name $spec]
        if {![dict exists $s current]} {
            set of [dict get $s of]
            if {![dict exists $currents $of]} {
                error "danis: source $name mirrors $of, which is not listed before it"
            }
            dict set s current [expr {[dict get $s ratio] * [dict get $currents $of]}]
        }
        dict set currents $name [dict get $s current]
        lappend out [list $name $s]
    }
    return $out
}

# One spec from command-line options: -name N -device D -current 20n -vds 0.7:1.8 -rout 0.5G
# -sigma 3 -leakage 1p -tol 10 -lunit 1 -pin {n 4}.
proc ::danis::size::parse {args} {
    set map {-device device -current current -vds vds -rout rout_min -sigma sigma_max_pct
        -leakage leakage_max -tol current_tol_pct -lunit lunit -pin pin -kind kind -kit kit}
    set name src
    set spec {}
    if {[llength $args] % 2} {
        error "danis: size options come in pairs: $args"
    }
    foreach {key value} $args {
        if {$key eq "-name"} {
            set name $value
        } elseif {[dict exists $map $key]} {
            dict set spec [dict get $map $key] $value
        } else {
            error "danis: unknown size option \"$key\" (known: -name, [join [dict keys $map] {, }])"
        }
    }
    return [resolve [list [list $name $spec]]]
}

# ---------------------------------------------------------------------------------------------
# Candidates and predictions

proc ::danis::size::candidates {spec} {
    set pin [dict get $spec pin]
    set out {}
    foreach lunit [dict get $spec lunit] {
        foreach w $::danis::desc::widths {
            for {set n 1} {$n <= 8} {incr n} {
                for {set f 1} {$f <= 4} {incr f} {
                    for {set m 1} {$m <= 8} {incr m} {
                        foreach topology {A B} {
                            set p [dict create device [dict get $spec device] n $n f $f w $w \
                                lunit $lunit topology $topology copies $m kit [dict get $spec kit]]
                            set keep 1
                            dict for {key value} $pin {
                                if {[dict get $p $key] != $value} {set keep 0}
                            }
                            if {$keep} {
                                lappend out [::danis::desc::normalize $p]
                            }
                        }
                    }
                }
            }
        }
    }
    if {[llength $out] == 0} {
        error "danis: no stack matches pin [dict get $spec pin]"
    }
    return $out
}

# Predicted figures of one candidate at one corner: a dict of vgs, current_err_pct, iout_lo, iout_hi,
# rout and leakage. The unit stack's diode sets the gate: Id(vgs, vgs) = current / (copies x fingers).
proc ::danis::size::predict {params spec process temp} {
    variable vds_points
    set target [dict get $spec current]
    lassign [dict get $spec vds] lo hi
    set vgs [::danis::fit::vgs_for $params $process $temp $target diode]
    set worst 0.0
    for {set k 0} {$k < $vds_points} {incr k} {
        set v [expr {$lo + ($hi - $lo) * $k / ($vds_points - 1.0)}]
        set i [::danis::fit::id $params $process $temp $vgs $v]
        set worst [expr {max($worst, 100.0 * abs($i - $target) / $target)}]
    }
    set ilo [::danis::fit::id $params $process $temp $vgs $lo]
    set ihi [::danis::fit::id $params $process $temp $vgs $hi]
    set rout [expr {$ihi > $ilo ? ($hi - $lo) / ($ihi - $ilo) : 1e30}]
    set leak [::danis::fit::id $params $process $temp 0.0 $hi]
    return [dict create vgs $vgs current_err_pct $worst iout_lo $ilo iout_hi $ihi rout $rout leakage $leak]
}

# Evaluate a candidate: predictions at every corner, the worst corner of each bounded figure, and
# the bounds it misses, each as {bound wanted got corner shortfall}. With quick, tt comes first and
# the first corner that misses a bound ends the evaluation (the candidate is out either way).
proc ::danis::size::evaluate {params spec {quick 0}} {
    variable corners
    set area [::danis::area::um2 $params]
    set checks [list [list current_tol_pct current_err_pct lower [dict get $spec current_tol_pct]]]
    if {[dict exists $spec rout_min]} {
        lappend checks [list rout_min rout higher [dict get $spec rout_min]]
    }
    if {[dict exists $spec leakage_max]} {
        lappend checks [list leakage_max leakage lower [dict get $spec leakage_max]]
    }
    set at [dict create]
    set sigma ""
    foreach corner $corners {
        if {[catch {predict $params $spec {*}$corner} pred opts]} {
            # A stack that cannot carry the current at a corner is a candidate that misses; any
            # other failure (a missing table, a point off the grid) is an error of the run.
            if {![string match "*is outside what the stack carries*" $pred]} {
                return -options $opts $pred
            }
            return [dict create params $params ok 0 area $area \
                misses [list [list current [dict get $spec current] "no gate bias" [join $corner /] 1e9]]]
        }
        dict set at $corner $pred
        if {$corner eq {tt 27} && [dict exists $spec sigma_max_pct]} {
            set sigma [sigma $params [dict get $pred vgs]]
            if {$quick && $sigma > [dict get $spec sigma_max_pct]} {
                return [dict create params $params ok 0 area $area misses [list [list sigma_max_pct \
                    [dict get $spec sigma_max_pct] $sigma tt/27 [expr {$sigma / [dict get $spec sigma_max_pct]}]]]]
            }
        }
        if {$quick} {
            set misses {}
            foreach check $checks {
                lassign $check bound figure sense want
                set got [dict get $pred $figure]
                if {($sense eq "higher" && $got < $want) || ($sense eq "lower" && $got > $want)} {
                    lappend misses [list $bound $want $got [join $corner /] [shortfall $sense $want $got]]
                }
            }
            if {[llength $misses] > 0} {
                return [dict create params $params ok 0 area $area misses $misses]
            }
        }
    }
    set worst [dict create]
    foreach {figure sense} {current_err_pct lower rout higher leakage lower} {
        set values [dict create]
        foreach corner $corners {
            dict set values [join $corner /] [dict get $at $corner $figure]
        }
        dict set worst $figure [::danis::worst::pick $sense $values]
    }
    set misses {}
    foreach check $checks {
        lassign $check bound figure sense want
        lassign [dict get $worst $figure] corner got
        set short [shortfall $sense $want $got]
        if {$short > 1.0} {
            lappend misses [list $bound $want $got $corner $short]
        }
    }
    if {$sigma ne "" && $sigma > [dict get $spec sigma_max_pct]} {
        lappend misses [list sigma_max_pct [dict get $spec sigma_max_pct] $sigma tt/27 \
            [expr {$sigma / [dict get $spec sigma_max_pct]}]]
    }
    return [dict create params $params ok [expr {[llength $misses] == 0}] misses $misses at $at \
        worst $worst sigma $sigma area $area]
}

# How far a figure is from its bound, as a ratio over 1 when it misses.
proc ::danis::size::shortfall {sense want got} {
    return [expr {$sense eq "higher" ? $want / max($got, 1e-300) : $got / $want}]
}

# Predicted sigma (%) of Iout/Iin at tt, 27 C, with the input stack equal to the output's.
proc ::danis::size::sigma {params vgs} {
    set p [::danis::desc::normalize $params]
    set coeff [::danis::fit::pelgrom [dict get $p device] [dict get $p lunit]]
    set g [::danis::fit::gm_id $p tt 27 $vgs $vgs]
    set area [expr {[dict get $p copies] * [dict get $p f] * [dict get $p w] * $::danis::desc::wmin \
        * [dict get $p n] * [dict get $p lunit]}]
    return [::danis::fit::sigma_pct $coeff $g $area $area]
}

# Size one spec: the chosen candidate's evaluation, or an error naming the bound that fails and the
# nearest candidate. Candidates are tried in order of area, then depth; the first that meets every
# bound is the choice. The electrical figures depend on the unit stack and the number of fingers
# times copies, not on the topology, so one evaluation serves every arrangement of the same devices.
proc ::danis::size::size_one {name spec} {
    set ranked {}
    foreach params [candidates $spec] {
        lappend ranked [list [::danis::area::um2 $params] [dict get $params n] $params]
    }
    set ranked [lsort -real -index 0 [lsort -integer -index 1 $ranked]]
    set seen [dict create]
    foreach item $ranked {
        lassign $item area n params
        set key [list [dict get $params lunit] [dict get $params w] $n \
            [expr {[dict get $params f] * [dict get $params copies]}]]
        if {[dict exists $seen $key]} {
            continue
        }
        set quick [evaluate $params $spec 1]
        dict set seen $key $quick
        if {[dict get $quick ok]} {
            return $quick
        }
    }
    # None meets every bound: the nearest is the one whose worst shortfall is least. The quick
    # evaluations rank them by their first miss; the ten nearest are evaluated at every corner.
    set byquick {}
    dict for {key q} $seen {
        lappend byquick [list [tcl::mathfunc::max {*}[lmap m [dict get $q misses] {lindex $m 4}]] \
            [dict get $q params]]
    }
    set nearest {}
    foreach item [lrange [lsort -real -index 0 $byquick] 0 9] {
        set e [evaluate [lindex $item 1] $spec]
        set short [tcl::mathfunc::max {*}[lmap m [dict get $e misses] {lindex $m 4}]]
        if {[llength $nearest] == 0 || $short < [dict get $nearest short]} {
            set nearest [dict merge $e [dict create short $short]]
        }
    }
    set m [lindex [lsort -real -decreasing -index 4 [dict get $nearest misses]] 0]
    lassign $m bound want got corner
    if {[string is double -strict $got]} {
        set got [format %.4g $got]
    }
    error "danis: source $name: no candidate meets $bound = [format %.4g $want];\
        the nearest, [::danis::desc::cellname [dict get $nearest params]], reaches $got at $corner"
}

# Least area first, then least depth.
proc ::danis::size::better {a b} {
    set da [dict get $a area]
    set db [dict get $b area]
    if {abs($da - $db) > 1e-9} {
        return [expr {$da < $db}]
    }
    return [expr {[dict get $a params n] < [dict get $b params n]}]
}

# Size every spec; returns a list of {name spec evaluation}.
proc ::danis::size::size {specs} {
    set out {}
    foreach pair $specs {
        lassign $pair name spec
        lappend out [list $name $spec [size_one $name $spec]]
    }
    return $out
}

package provide danis::size 0.1
