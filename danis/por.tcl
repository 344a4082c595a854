# danis::por -- a power-on reset read from a transient: where RSTN rises, how often, and the state
# that the reference and RDY end in.

package require danis::char

namespace eval ::danis::por {
    namespace export trace rises window hold stimulus
    # RSTN is judged from this supply up; the output stage holds it low from 0.6 V
    variable floor 0.6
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

# The figures of one window of a power-up, from to to (s): release_v, the least VDD at a rise of
# RSTN (0 where it never rises); rises, how many; vref_err_pct, VREF's largest deviation from running
# over the window's last tail seconds, in % of running, with its sign; rdy_end_frac, RDY / VDD at
# the window's end. An error where the trace ends before to.
proc ::danis::por::window {trace from to running {tail 50e-6}} {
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
    return [dict create release_v $release rises [llength $found] vref_err_pct $error \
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
