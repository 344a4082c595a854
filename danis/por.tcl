# danis::por -- a power-on reset read from a transient: where RSTN rises, how often, and the state
# that the reference and RDY end in.

package require danis::char

namespace eval ::danis::por {
    namespace export trace rises release_time falls window hold stimulus
    # RSTN is judged from this supply up; the output stage holds it low from 0.6 V
    variable floor 0.6
    # a fall of RSTN from this supply up is a reset with no brown-out
    variable full 1.7
    # the lowest falling trip that the trip rows allow
    variable released 1.575
}

# The columns of a wrdata file (read by danis::char::read_wrdata) as a dict of time, vdd, rstn, vref
# and rdy, from the vectors named in names (a dict of those keys and the file's column names). An
# error where a column is missing, the columns differ in length or time falls.
proc ::danis::por::trace {path names} {
    set data [::danis::char::read_wrdata $path]
    set out [dict create time [dict get $data time]]
    dict for {key column} $names {
        if {![dict exists $data $column]} {
            error "danis: $path holds no column $column"
        }
        dict set out $key [dict get $data $column]
    }
    check $out
    return $out
}

proc ::danis::por::check {trace} {
    set length [llength [dict get $trace time]]
    foreach key {time vdd rstn vref rdy} {
        if {![dict exists $trace $key]} {
            error "danis: the trace has no $key"
        }
        if {[llength [dict get $trace $key]] != $length} {
            error "danis: the trace's $key has [llength [dict get $trace $key]] values, time $length"
        }
        foreach value [dict get $trace $key] {
            if {![string is double -strict $value] || [catch {expr {$value + 0}}] || abs($value) == Inf} {
                error "danis: the trace's $key holds \"$value\", no number"
            }
        }
    }
    if {$length < 2} {
        error "danis: the trace holds $length point"
    }
    set last -Inf
    foreach t [dict get $trace time] {
        if {$t < $last} {
            error "danis: the trace's time falls at $t s"
        }
        set last $t
    }
}

# The VDD at each rise of RSTN through VDD/2 within from to to: a rise is RSTN going from low (or VDD
# under floor) to above VDD/2 with VDD at floor or more. RSTN already high where VDD reaches floor
# rises there; RSTN high at the window's first point is no rise.
proc ::danis::por::rises {trace from to} {
    variable floor
    set out {}
    set high ""
    foreach t [dict get $trace time] vdd [dict get $trace vdd] rstn [dict get $trace rstn] {
        if {$t < $from || $t > $to} {
            continue
        }
        set now [expr {$vdd >= $floor && $rstn > $vdd / 2.0}]
        if {$now && $high eq 0} {
            lappend out $vdd
        }
        set high $now
    }
    return $out
}

# The time from VDD's last rise through level to RSTN's last rise through VDD/2 (as rises counts a
# rise) within from to to, in s; 0 where RSTN does not rise after VDD has passed level.
proc ::danis::por::release_time {trace from to level} {
    variable floor
    set crossed ""
    set out 0.0
    set high ""
    set above ""
    foreach t [dict get $trace time] vdd [dict get $trace vdd] rstn [dict get $trace rstn] {
        if {$t < $from || $t > $to} {
            continue
        }
        set up [expr {$vdd >= $level}]
        if {$up && $above eq 0} {
            set crossed $t
            set out 0.0
        }
        set above $up
        set now [expr {$vdd >= $floor && $rstn > $vdd / 2.0}]
        if {$now && $high eq 0 && $crossed ne ""} {
            set out [expr {$t - $crossed}]
        }
        set high $now
    }
    return $out
}

# The VDD at each fall of RSTN through VDD/2 within from to to with VDD at full or more, where RSTN
# had been released: it rose (as rises counts a rise) with VDD at released or more, or was high at the
# window's start. A high that begins under released is por_release_v's miss, not a release.
proc ::danis::por::falls {trace from to} {
    variable floor
    variable full
    variable released
    set out {}
    set high ""
    set valid 0
    foreach t [dict get $trace time] vdd [dict get $trace vdd] rstn [dict get $trace rstn] {
        if {$t < $from || $t > $to} {
            continue
        }
        set now [expr {$vdd >= $floor && $rstn > $vdd / 2.0}]
        if {$now && $high eq ""} {
            set valid 1
        } elseif {$now && $high eq 0} {
            set valid [expr {$vdd >= $released}]
        } elseif {!$now && $high eq 1 && $valid && $vdd >= $full} {
            lappend out $vdd
        }
        set high $now
    }
    return $out
}

# The figures of one window of a power-up, from to to (s): release_v, the least VDD at a rise of
# RSTN (0 where it never rises); rises, how many; full_falls, how many falls of RSTN at full
# supply (danis::por::falls); release_us, the time from VDD's last rise through trip to RSTN's
# last rise (danis::por::release_time); vref_err_pct, VREF's largest deviation from running
# over the window's last tail seconds, in % of running, with its sign; rdy_end_frac, RDY / VDD at
# the window's end. An error where the trace ends before to.
proc ::danis::por::window {trace from to running {tail 50e-6} {trip 1.6}} {
    check $trace
    foreach value [list $from $to $running $tail] {
        if {![string is double -strict $value]} {
            error "danis: \"$value\" is no number"
        }
    }
    if {$running <= 0} {
        error "danis: a running VREF of $running V"
    }
    if {$to <= $from || $tail <= 0 || $tail > $to - $from} {
        error "danis: the window $from to $to s with a tail of $tail s"
    }
    set time [dict get $trace time]
    if {[lindex $time end] < $to * (1 - 1e-9)} {
        error "danis: the trace ends at [lindex $time end] s, before the window's end at $to s"
    }
    set found [rises $trace $from $to]
    set release [expr {[llength $found] ? [tcl::mathfunc::min {*}$found] : 0.0}]
    set error 0.0
    set end {}
    foreach t $time vdd [dict get $trace vdd] vref [dict get $trace vref] rdy [dict get $trace rdy] {
        if {$t > $to} {
            break
        }
        if {$t >= $to - $tail} {
            set deviation [expr {100.0 * ($vref - $running) / $running}]
            if {abs($deviation) > abs($error)} {
                set error $deviation
            }
        }
        set end [list $vdd $rdy]
    }
    lassign $end vdd rdy
    if {$vdd <= 0} {
        error "danis: VDD is $vdd V at the window's end"
    }
    return [dict create release_v $release rises [llength $found] \
        full_falls [llength [falls $trace $from $to]] \
        release_us [expr {1e6 * [release_time $trace $from $to $trip]}] vref_err_pct $error \
        rdy_end_frac [expr {$rdy / $vdd}]]
}

# The highest RSTN / VDD while VDD lies within least to most on the way up from 0 V: the reset held
# low through the supply's rise. An error where no point lies in that range.
proc ::danis::por::hold {trace least most} {
    check $trace
    set out {}
    set top 0.0
    foreach vdd [dict get $trace vdd] rstn [dict get $trace rstn] {
        set top [expr {max($top, $vdd)}]
        if {$vdd < $top - 1e-3} {
            break
        }
        if {$vdd >= $least && $vdd <= $most} {
            set frac [expr {$rstn / $vdd}]
            if {$out eq "" || $frac > $out} {
                set out $frac
            }
        }
    }
    if {$out eq ""} {
        error "danis: no point of the trace's rise lies within $least to $most V"
    }
    return $out
}

# The supply of a power-up in edge seconds to vdd, held for settle, then for each level of dips a fall
# to it in edge, a hold of dip seconds, a rise back in edge and a hold of settle: a dict of points (a
# list of {time volts} after 0 V at time 0) and windows (a list of {from to}: the power-up's, then
# each dip's from its start).
proc ::danis::por::stimulus {vdd edge settle dips dip} {
    foreach value [list $vdd $edge $settle $dip {*}$dips] {
        if {![string is double -strict $value] || $value < 0} {
            error "danis: \"$value\" is no time or level"
        }
    }
    set t [expr {$edge + $settle}]
    set points [list [list $edge $vdd]]
    set windows [list [list 0 $t]]
    foreach level $dips {
        set start $t
        lappend points [list $t $vdd] [list [expr {$t + $edge}] $level] \
            [list [expr {$t + $edge + $dip}] $level] [list [expr {$t + 2 * $edge + $dip}] $vdd]
        set t [expr {$t + 2 * $edge + $dip + $settle}]
        lappend windows [list $start $t]
    }
    return [dict create points $points windows $windows]
}

package provide danis::por 0.1
