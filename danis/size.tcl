# danis::size -- sizes current sources and mirrors from the characterisation tables (step 2).
#
# A source spec is a dict (one `source NAME {...}` line of a spec file, or the command line):
#   device           nfet_01v8 | pfet_01v8 | nfet_01v8_lvt | pfet_01v8_lvt
#   kind             source (its gate from a diode of its own stack) or mirror (of another source)
#   current          the output current, A (a mirror gives `of NAME` and `ratio R`, or `of NAME` and
#                    its current, whose ratio to NAME's is then R)
#   of, ratio        a mirror's reference and its ratio Iout / Iref
#   vds              {lo hi}: the range of abs(Vds) over which the current and rout_min hold, V
#   rout_min         least output resistance over vds at the worst corner, Ohm
#   current_tol_pct  largest error of the output current over vds at the worst corner (default 10)
#   sigma_max_pct    largest random sigma over the mean of Iout/Iin at tt, 27 C (optional)
#   leakage_max      largest abs(Id) at Vgs = 0, abs(Vds) = hi at the worst corner, A (optional)
#   vgs_max          largest abs(Vgs) of the gate (the reference's diode) at the worst corner, V
#                    (optional)
#   lunit            the unit lengths allowed (default: the device's)
#   pin              fixes any of w, f, n, lunit, topology, copies
#   kit              the process kit (sky130A)
#
# A reference and its mirrors are one group, sized together. They share the unit stack (device,
# unit length, finger width w, depth n); each member is a number of whole devices of it (fingers x
# copies), so that a ratio is a ratio of devices: 1:4 is four times the reference's devices. The
# reference is a diode carrying its current; at each corner its gate sits where it carries it, and
# every member's output is predicted at that gate bias: the reference as a source (a copy of its own
# stack on the same gate) and each mirror as its own devices. At each of the tables' 15 corners the
# sizer predicts each member's output current over its vds, its output resistance and leakage; at
# tt, 27 C its sigma (a mirror's from both gate areas, its own and the reference's). Every bound of
# every member is held at its worst corner (danis::worst). Candidates are every unit stack (listed
# finger width of its unit, depth 1 to 8, allowed unit length) and every number of reference devices
# (1 to 4 fingers x 1 to 32 copies); a mirror takes the whole number of devices nearest its ratio,
# and each member the arrangement (fingers, copies, topology) of least area for its devices. Of the
# candidates that meet every bound, the least total area wins, then the fewest kit instances (depth x
# fingers x copies over the members), then the least n.

package require danis::desc
package require danis::fit
package require danis::worst
package require danis::area
package require danis::util
package require danis::char

namespace eval ::danis::size {
    namespace export read_specs parse size
    variable keys {device kind current of ratio vds rout_min current_tol_pct sigma_max_pct
        leakage_max vgs_max lunit pin kit}
    variable corners {}
    foreach process {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            lappend corners [list $process $temp]
        }
    }
    # Points of abs(Vds) at which the output current is predicted, between lo and hi.
    variable vds_points 4
    # Fingers and copies a member may have.
    variable maxfingers 4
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
    if {[dict get $s kind] eq "mirror"} {
        if {![dict exists $s of]} {
            error "danis: source $name: a mirror names the source it mirrors (of)"
        }
        if {[dict exists $s ratio] == [dict exists $s current]} {
            error "danis: source $name: a mirror gives either its ratio or its current, not both or neither"
        }
    } else {
        foreach key {of ratio} {
            if {[dict exists $s $key]} {
                error "danis: source $name: \"$key\" is for a mirror; this source is of kind source"
            }
        }
        if {![dict exists $s current]} {
            error "danis: source $name has no current"
        }
    }
    foreach key {current ratio rout_min current_tol_pct sigma_max_pct leakage_max vgs_max} {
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
# specs in file order as a list of {name spec}, each checked, with mirrors resolved.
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

# Check every spec and resolve each mirror to the source whose diode sets its gate (ref: the end
# of its chain of `of`), with its ratio to that reference and its current. A mirror of a mirror
# shares the same gate line, so its ratio multiplies along the chain.
proc ::danis::size::resolve {specs} {
    set out {}
    set known [dict create]
    foreach pair $specs {
        lassign $pair name spec
        if {[dict exists $known $name]} {
            error "danis: source $name is listed twice"
        }
        set s [normalize $name $spec]
        if {[dict get $s kind] eq "source"} {
            dict set s ref $name
            dict set s ratio 1.0
        } else {
            set of [dict get $s of]
            if {![dict exists $known $of]} {
                error "danis: source $name mirrors $of, which is not listed before it"
            }
            set parent [dict get $known $of]
            if {[dict get $parent device] ne [dict get $s device]} {
                error "danis: source $name: a mirror has its reference's device\
                    ([dict get $parent device]), not [dict get $s device]"
            }
            if {[dict exists $s current]} {
                dict set s ratio [expr {[dict get $s current] / [dict get $parent current]}]
            }
            dict set s ratio [expr {[dict get $s ratio] * [dict get $parent ratio]}]
            dict set s ref [dict get $parent ref]
            set root [dict get $known [dict get $s ref]]
            dict set s current [expr {[dict get $s ratio] * [dict get $root current]}]
        }
        dict set known $name $s
        lappend out [list $name $s]
    }
    return $out
}

# One spec from command-line options: -name N -device D -current 20n -vds 0.7:1.8 -rout 0.5G
# -sigma 3 -leakage 1p -tol 10 -lunit 1 -pin {n 4}.
proc ::danis::size::parse {args} {
    set map {-device device -current current -vds vds -rout rout_min -sigma sigma_max_pct
        -leakage leakage_max -vgs vgs_max -tol current_tol_pct -lunit lunit -pin pin -kind kind -kit kit}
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

# The groups of a resolved spec list: a list of {ref {member ...}}, the reference first, each group
# where its reference stands in the list.
proc ::danis::size::groups {specs} {
    set groups [dict create]
    foreach pair $specs {
        lassign $pair name spec
        dict lappend groups [dict get $spec ref] $name
    }
    set out {}
    dict for {ref members} $groups {
        lappend out [list $ref $members]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# Candidates

# Whether a description meets the pins of a spec.
proc ::danis::size::pinned {spec params} {
    dict for {key value} [dict get $spec pin] {
        if {$key eq "topology"} {
            if {[string toupper $value] ne [dict get $params topology]} {return 0}
        } elseif {abs([dict get $params $key] - $value) > 1e-9} {
            return 0
        }
    }
    return 1
}

# The unit stacks {lunit w n} that every member of a group allows.
proc ::danis::size::units {members} {
    set first [lindex $members 0 1]
    set out {}
    foreach lunit [dict get $first lunit] {
        foreach w [::danis::desc::widths_of [dict get $first device] $lunit] {
            for {set n 1} {$n <= 8} {incr n} {
                set p [dict create lunit $lunit w $w n $n]
                set keep 1
                foreach member $members {
                    set spec [lindex $member 1]
                    if {[lsearch -exact -real [dict get $spec lunit] $lunit] < 0} {set keep 0}
                    dict for {key value} [dict get $spec pin] {
                        if {$key in {lunit w n} && abs([dict get $p $key] - $value) > 1e-9} {set keep 0}
                    }
                }
                if {$keep} {lappend out [list $lunit $w $n]}
            }
        }
    }
    return $out
}

# The arrangements of one member on one unit stack: a dict devices -> the description of least area
# with that many devices (fingers x copies), among those its pins allow.
proc ::danis::size::arrangements {spec unit} {
    variable maxfingers
    lassign $unit lunit w n
    set device [dict get $spec device]
    set best [dict create]
    for {set f 1} {$f <= $maxfingers} {incr f} {
        for {set m 1} {$m <= $::danis::desc::maxcopies} {incr m} {
            foreach topology {A B} {
                set p [dict create device $device n $n f $f w $w lunit $lunit \
                    topology $topology copies $m kit [dict get $spec kit]]
                if {![pinned $spec $p]} continue
                lassign [::danis::area::of $device $topology $n $f $w $lunit $m] width height
                set area [expr {$width * $height}]
                set k [expr {$f * $m}]
                if {![dict exists $best $k] || $area < [dict get $best $k area] - 1e-9} {
                    dict set best $k [dict create params $p area $area]
                }
            }
        }
    }
    # Only the chosen descriptions go through the description's checks.
    dict for {k option} $best {
        dict set best $k params [::danis::desc::normalize [dict get $option params]]
    }
    return $best
}

# The whole number of devices nearest ratio x reference devices, or "" where it is off by more than
# tol_pct or is no arrangement's count.
proc ::danis::size::devices_for {ratio kref tol_pct counts} {
    set k [expr {max(1, round($ratio * $kref))}]
    if {100.0 * abs(double($k) / $kref - $ratio) / $ratio > $tol_pct || ![dict exists $counts $k]} {
        return ""
    }
    return $k
}

# Every candidate of a group: a list of dicts {unit kref area n members {name {params area} ...}},
# in order of total area, then depth. Raises an error where a mirror's ratio is met by no whole
# number of devices within its current_tol_pct, naming the nearest ratio.
proc ::danis::size::group_candidates {members} {
    set out {}
    set seen [dict create]
    set refname [lindex $members 0 0]
    foreach unit [units $members] {
        set options [dict create]
        foreach member $members {
            lassign $member name spec
            dict set options $name [arrangements $spec $unit]
            foreach k [dict keys [dict get $options $name]] {dict set seen $name $k 1}
        }
        dict for {kref refopt} [dict get $options $refname] {
            set total [dict get $refopt area]
            set count [instances $refopt]
            set chosen [dict create $refname $refopt]
            set ok 1
            foreach member [lrange $members 1 end] {
                lassign $member name spec
                set counts [dict get $options $name]
                set k [devices_for [dict get $spec ratio] $kref [dict get $spec current_tol_pct] $counts]
                if {$k eq ""} {
                    set ok 0
                    break
                }
                dict set chosen $name [dict get $counts $k]
                set total [expr {$total + [dict get $counts $k area]}]
                incr count [instances [dict get $counts $k]]
            }
            if {$ok} {
                lappend out [dict create unit $unit kref $kref area $total instances $count \
                    n [lindex $unit 2] members $chosen]
            }
        }
    }
    if {[llength $out] == 0} {
        foreach member [lrange $members 1 end] {
            lassign $member name spec
            if {![dict exists $seen $name] || ![dict exists $seen $refname]} continue
            lassign [nearest_ratio [dict get $spec ratio] [dict keys [dict get $seen $refname]] \
                [dict keys [dict get $seen $name]]] off k kref
            if {$off > [dict get $spec current_tol_pct]} {
                error "danis: source $name: no whole number of devices gives the ratio\
                    [format %.4g [dict get $spec ratio]] of its reference within current_tol_pct =\
                    [format %.4g [dict get $spec current_tol_pct]] %; the nearest ratio is $k:$kref\
                    ([format %.4g [expr {double($k) / $kref}]], [format %.2f $off] % off)"
            }
        }
        error "danis: no stack matches the pins of [join [lmap m $members {lindex $m 0}] {, }]"
    }
    return [lsort -command [namespace current]::compare $out]
}

# The device counts k (of a mirror) and kref (of its reference) whose ratio is nearest ratio:
# {off_pct k kref}, the least kref first where two are as near.
proc ::danis::size::nearest_ratio {ratio krefs ks} {
    set best {}
    foreach kref [lsort -integer $krefs] {
        set k [expr {max(1, round($ratio * $kref))}]
        foreach c [list $k [expr {$k - 1}] [expr {$k + 1}]] {
            if {$c < 1 || $c ni $ks} continue
            set off [expr {100.0 * abs(double($c) / $kref - $ratio) / $ratio}]
            if {$best eq "" || $off < [lindex $best 0] - 1e-12} {
                set best [list $off $c $kref]
            }
        }
    }
    return $best
}

# Kit instances of a candidate, or of one member's {params area}: depth x fingers x copies.
proc ::danis::size::instances {item} {
    if {[dict exists $item instances]} {
        return [dict get $item instances]
    }
    set p [dict merge {f 1 copies 1} [dict get $item params]]
    return [expr {[dict get $p n] * [dict get $p f] * [dict get $p copies]}]
}

proc ::danis::size::depth {item} {
    return [expr {[dict exists $item n] ? [dict get $item n] : [dict get $item params n]}]
}

# The order of two candidates (or evaluations), -1 when a comes first: least area, then fewest kit
# instances, then least depth. Areas within 1e-9 um2 are equal, so that rounding picks no winner.
proc ::danis::size::compare {a b} {
    set da [dict get $a area]
    set db [dict get $b area]
    if {abs($da - $db) > 1e-9} {
        return [expr {$da < $db ? -1 : 1}]
    }
    set ia [instances $a]
    set ib [instances $b]
    if {$ia != $ib} {
        return [expr {$ia < $ib ? -1 : 1}]
    }
    set na [depth $a]
    set nb [depth $b]
    return [expr {$na < $nb ? -1 : ($na > $nb ? 1 : 0)}]
}

# 1 when a is the better of two.
proc ::danis::size::better {a b} {
    return [expr {[compare $a $b] < 0}]
}

# ---------------------------------------------------------------------------------------------
# Predictions

# Predicted figures of one member at one corner with its gate at abs(vgs): a dict of vgs,
# current_err_pct, iout_lo, iout_hi, rout and leakage.
proc ::danis::size::predict {params spec process temp vgs} {
    variable vds_points
    set target [dict get $spec current]
    lassign [dict get $spec vds] lo hi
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

# The bounds of a spec: {bound figure sense want}.
proc ::danis::size::checks {spec} {
    set out [list [list current_tol_pct current_err_pct lower [dict get $spec current_tol_pct]]]
    if {[dict exists $spec rout_min]} {
        lappend out [list rout_min rout higher [dict get $spec rout_min]]
    }
    if {[dict exists $spec leakage_max]} {
        lappend out [list leakage_max leakage lower [dict get $spec leakage_max]]
    }
    if {[dict exists $spec vgs_max]} {
        lappend out [list vgs_max vgs lower [dict get $spec vgs_max]]
    }
    return $out
}

# How far a figure is from its bound, as a ratio over 1 when it misses.
proc ::danis::size::shortfall {sense want got} {
    return [expr {$sense eq "higher" ? $want / max($got, 1e-300) : $got / $want}]
}

# Predicted sigma over the mean (%) of a mirror's Iout/Iin at tt, 27 C: output and input stacks of
# the given descriptions, at gm/ID of the input diode at abs(vgs).
proc ::danis::size::sigma {out in vgs} {
    set coeff [::danis::fit::pelgrom [dict get $in device] [dict get $in lunit]]
    set g [::danis::fit::gm_id $in tt 27 $vgs $vgs]
    return [::danis::fit::sigma_pct $coeff $g [gate_area $out] [gate_area $in]]
}

# Gate area of a stack, um2: copies x fingers x W x N x L.
proc ::danis::size::gate_area {params} {
    set p [::danis::desc::normalize $params]
    return [expr {[dict get $p copies] * [dict get $p f] * [dict get $p w] * $::danis::desc::wmin \
        * [dict get $p n] * [dict get $p lunit]}]
}

# The reference diode's abs(Vgs) at a corner, kept for the evaluations that ask again.
proc ::danis::size::gate {params corner current} {
    variable gates
    set key [list $params $corner $current]
    if {![info exists gates($key)]} {
        set gates($key) [::danis::fit::vgs_for $params {*}$corner $current diode]
    }
    return $gates($key)
}

# Evaluate one candidate of a group at the given corners. The reference's diode sets the gate at
# each corner; every member is predicted there. Returns a dict:
#   ok        1 when every member meets every bound at these corners
#   misses    {member bound want got corner shortfall} of each bound missed at its worst corner
#   members   name -> {params at worst sigma area misses}
# With quick, the first corner at which a bound misses ends the evaluation (tt comes first).
proc ::danis::size::evaluate {cand specs corners {quick 0}} {
    set refname [lindex [dict keys [dict get $cand members]] 0]
    set refparams [dict get $cand members $refname params]
    set refspec [dict get $specs $refname]
    set names [dict keys [dict get $cand members]]
    set at [dict create]
    set sigmas [dict create]
    set misses {}
    foreach corner $corners {
        if {[catch {gate $refparams $corner [dict get $refspec current]} vgs opts]} {
            # A stack that cannot carry the current at a corner is a candidate that misses; any
            # other failure (a missing table, a point off the grid) is an error of the run.
            if {![string match "*is outside what the stack carries*" $vgs]} {
                return -options $opts $vgs
            }
            set miss [list $refname current [dict get $refspec current] "no gate bias" [join $corner /] 1e9]
            return [dict create ok 0 misses [list $miss] members {} quick $quick]
        }
        foreach name $names {
            set spec [dict get $specs $name]
            set params [dict get $cand members $name params]
            if {$corner eq {tt 27} && [dict exists $spec sigma_max_pct]} {
                set s [sigma $params $refparams $vgs]
                dict set sigmas $name $s
                if {$quick && $s > [dict get $spec sigma_max_pct]} {
                    set want [dict get $spec sigma_max_pct]
                    return [dict create ok 0 members {} quick 1 misses \
                        [list [list $name sigma_max_pct $want $s tt/27 [expr {$s / $want}]]]]
                }
            }
            set pred [predict $params $spec {*}$corner $vgs]
            dict set at $name $corner $pred
            if {$quick} {
                foreach check [checks $spec] {
                    lassign $check bound figure sense want
                    set got [dict get $pred $figure]
                    set short [shortfall $sense $want $got]
                    if {$short > 1.0} {
                        lappend misses [list $name $bound $want $got [join $corner /] $short]
                    }
                }
            }
        }
        if {$quick && [llength $misses] > 0} {
            return [dict create ok 0 misses $misses members {} quick 1]
        }
    }
    set members [dict create]
    foreach name $names {
        set spec [dict get $specs $name]
        set worst [dict create]
        foreach {figure sense} {current_err_pct lower rout higher leakage lower vgs lower} {
            set values [dict create]
            foreach corner $corners {
                dict set values [join $corner /] [dict get $at $name $corner $figure]
            }
            dict set worst $figure [::danis::worst::pick $sense $values]
        }
        set own {}
        foreach check [checks $spec] {
            lassign $check bound figure sense want
            lassign [dict get $worst $figure] corner got
            set short [shortfall $sense $want $got]
            if {$short > 1.0} {
                lappend own [list $name $bound $want $got $corner $short]
            }
        }
        set s [expr {[dict exists $sigmas $name] ? [dict get $sigmas $name] : ""}]
        if {$s ne "" && $s > [dict get $spec sigma_max_pct]} {
            lappend own [list $name sigma_max_pct [dict get $spec sigma_max_pct] $s tt/27 \
                [expr {$s / [dict get $spec sigma_max_pct]}]]
        }
        lappend misses {*}$own
        dict set members $name [dict create params [dict get $cand members $name params] \
            at [dict get $at $name] worst $worst sigma $s area [dict get $cand members $name area] \
            misses $own ref $refname]
    }
    return [dict create ok [expr {[llength $misses] == 0}] misses $misses members $members quick 0]
}

# ---------------------------------------------------------------------------------------------
# Sizing

# The corners in the order a quick evaluation takes them: tt, 27 C first.
proc ::danis::size::sequence {} {
    variable corners
    return [concat [list {tt 27}] [lsearch -all -inline -not -exact $corners {tt 27}]]
}

# Size one group: a dict name -> evaluation of each member, or an error naming the bound that fails,
# the nearest candidate and how far it reaches.
proc ::danis::size::size_group {members} {
    set specs [dict create]
    foreach member $members {
        dict set specs {*}$member
    }
    set sequence [sequence]
    set candidates [group_candidates $members]
    foreach cand $candidates {
        set e [evaluate $cand $specs $sequence 1]
        if {[dict get $e ok]} {
            return [dict get [evaluate $cand $specs $sequence] members]
        }
    }
    nearest $candidates $specs $members
}

# None meets every bound: find the failing bound and the candidate nearest it. For each bound of
# each member, the candidates that meet every other bound are searched for the least shortfall on
# it (its figure at its worst corner); the failing bound is the one whose least shortfall is least.
# A bound's shortfall at tt is never more than at its worst corner, so the candidates are taken in
# order of their shortfall at tt, and the search stops where that is no less than the best found.
# Where no candidate meets all bounds but one, the nearest is the candidate whose largest shortfall
# is least, found the same way.
proc ::danis::size::nearest {candidates specs members} {
    set sequence [sequence]
    set bounds {}
    dict for {name spec} $specs {
        foreach check [checks $spec] {
            lappend bounds [list $name [lindex $check 0]]
        }
        if {[dict exists $spec sigma_max_pct]} {
            lappend bounds [list $name sigma_max_pct]
        }
    }
    # Every candidate at tt: its shortfall on each bound (1e9 where it carries no current).
    set tt {}
    foreach cand $candidates {
        set e [evaluate $cand $specs [list {tt 27}]]
        set shorts [dict create]
        foreach bound $bounds {dict set shorts $bound 1.0}
        foreach m [dict get $e misses] {
            lassign $m name bound want got corner short
            if {$bound eq "current"} {
                foreach b $bounds {dict set shorts $b 1e9}
                break
            }
            dict set shorts [list $name $bound] $short
        }
        lappend tt [list $cand $shorts]
    }
    set full [dict create]
    set best {}
    foreach bound $bounds {
        set pool {}
        foreach item $tt {
            lassign $item cand shorts
            set others 1
            dict for {b s} $shorts {
                if {$b ne $bound && $s > 1.0} {set others 0}
            }
            if {$others} {lappend pool [list [dict get $shorts $bound] $cand]}
        }
        set found [search $pool $specs $sequence full [list one $bound]]
        if {$found ne "" && ($best eq "" || [lindex $found 0] < [lindex $best 0])} {
            set best [concat $found [list $bound]]
        }
    }
    if {$best eq ""} {
        set pool {}
        foreach item $tt {
            lassign $item cand shorts
            lappend pool [list [tcl::mathfunc::max {*}[dict values $shorts]] $cand]
        }
        set found [search $pool $specs $sequence full all]
        if {$found eq ""} {
            set first [lindex $candidates 0]
            set m [lindex [dict get [evaluate $first $specs $sequence 1] misses] 0]
            error "danis: source [lindex $m 0]: no candidate carries its current at every corner;\
                the least, [::danis::desc::cellname [dict get $first members [lindex $m 0] params]],\
                has no gate bias at [lindex $m 4]"
        }
        lassign $found short e
        set m [lindex [lsort -real -decreasing -index 5 [dict get $e misses]] 0]
        set best [list $short $e [lrange $m 0 1]]
    }
    lassign $best short e bound
    lassign $bound name which
    set m [lsearch -inline -index 1 [lsearch -all -inline -index 0 [dict get $e misses] $name] $which]
    lassign $m - - want got corner
    set cand [dict get $e members $name]
    set also [lmap x [dict get $e misses] {
        if {[lrange $x 0 1] eq $bound} continue
        string cat [lindex $x 0] " " [lindex $x 1] " " [figure [lindex $x 1] [lindex $x 3]]
    }]
    error "danis: source $name: no candidate meets $which = [figure $which $want];\
        the nearest, [::danis::desc::cellname [dict get $cand params]]\
        ([format %.1f [dict get $cand area]] um2), reaches [figure $which $got] at $corner,\
        [format %.1f [expr {100.0 * ($short - 1.0)}]] % short of it[expr {[llength $also] ?
        "; it also misses [join $also {, }]" : ""}]"
}

# Search a pool of {shortfall_at_tt candidate} for the least full shortfall: on one bound of
# candidates that must meet every other bound ({one BOUND}), or the largest of all (all). Full
# evaluations are kept in the dict named by fullvar. Returns {shortfall evaluation} or "".
proc ::danis::size::search {pool specs sequence fullvar what} {
    upvar 1 $fullvar full
    set best ""
    foreach item [lsort -real -index 0 $pool] {
        lassign $item lower cand
        if {$best ne "" && $lower >= [lindex $best 0]} {
            break
        }
        set key [list [dict get $cand unit] [dict get $cand kref]]
        if {![dict exists $full $key]} {
            dict set full $key [evaluate $cand $specs $sequence]
        }
        set e [dict get $full $key]
        set shorts [dict create]
        foreach m [dict get $e misses] {
            lassign $m name bound want got corner short
            if {$bound eq "current"} {
                set shorts {}
                break
            }
            dict set shorts [list $name $bound] $short
        }
        if {[llength [dict get $e misses]] > 0 && [dict size $shorts] == 0} continue
        if {[lindex $what 0] eq "one"} {
            set bound [lindex $what 1]
            if {[llength [dict remove $shorts $bound]] > 0} continue
            set short [expr {[dict exists $shorts $bound] ? [dict get $shorts $bound] : 1.0}]
        } else {
            set short [expr {[dict size $shorts] ? [tcl::mathfunc::max {*}[dict values $shorts]] : 1.0}]
        }
        if {$best eq "" || $short < [lindex $best 0]} {
            set best [list $short $e]
        }
    }
    return $best
}

# A bound's value as the error message prints it.
proc ::danis::size::figure {bound value} {
    if {![string is double -strict $value]} {
        return $value
    }
    switch -- $bound {
        current_tol_pct - sigma_max_pct {return "[format %.4g $value] %"}
        rout_min {return "[format %.4g $value] Ohm"}
        leakage_max - current {return "[format %.4g $value] A"}
        vgs_max {return "[format %.4g $value] V"}
        default {return [format %.4g $value]}
    }
}

# Size every spec; returns a list of {name spec evaluation}, in the specs' order. A mirror's
# evaluation names its reference (ref).
proc ::danis::size::size {specs} {
    set bymember [dict create]
    foreach group [groups $specs] {
        lassign $group ref names
        set members {}
        foreach name $names {
            lappend members [list $name [lindex [lsearch -inline -index 0 $specs $name] 1]]
        }
        set bymember [dict merge $bymember [size_group $members]]
    }
    set out {}
    foreach pair $specs {
        lassign $pair name spec
        lappend out [list $name $spec [dict get $bymember $name]]
    }
    return $out
}

package provide danis::size 0.1
