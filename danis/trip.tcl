# danis::trip -- the trip points of a block with a 4-bit trim, read on supply ramps in ngspice, and what
# every code reaches from the DC ratios of its tap.

package require danis::util

namespace eval ::danis::trip {
    namespace export pins ramp powerup deck figures guard guarded state running solve trips codes card card_factor card_netlist
    # the supply ramp, V/s
    variable rate 1000.0
    # At sign-off's 1e-18 S the inner nodes of an off stack all but float, and a Newton step from one
    # can carry the ladder onto the kit xhigh_po's negative-resistance branch, tens of volts across a
    # segment. 1e-12 S is 1 pA a volt at each junction, under a thousandth of the block's least current.
    variable gmin 1e-12
    # With the default 7 a step at CMPO's edge settled on that branch at sf, -40 C; 1 costs a third
    # more steps.
    variable trtol 1
    # a power-up from 0 V: the rise, and the time at which the ramp then starts
    variable rise 20e-6
    variable settle 210e-6
}

# Lines that drive TRIM0..TRIM3 of the block: each follows vdd times its bit, and the bits are sources
# that a control script can alter (alter vbit0 dc = 1).
proc ::danis::trip::pins {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "danis: trim code \"$code\" is not a whole number from 0 to 15"
    }
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "VBIT$bit bit$bit 0 dc [expr {($code >> $bit) & 1}]" \
            "BTRIM$bit trim$bit 0 v = v(vdd) * v(bit$bit)"
    }
    return $lines
}

# A pwl of VDD: held at start for hold seconds, then to each level of levels in turn at the ramp's
# rate. Returns {pwl stop}, stop the time at the last level.
proc ::danis::trip::ramp {start hold levels} {
    variable rate
    foreach value [list $start $hold {*}$levels] {
        if {![string is double -strict $value]} {
            error "danis: ramp value \"$value\" is no number"
        }
    }
    if {$hold < 0} {
        error "danis: a ramp's hold of $hold s is negative"
    }
    set points [list 0 $start]
    set t $hold
    set v $start
    if {$hold > 0} {
        lappend points [format %.9g $t] $start
    }
    foreach level $levels {
        set t [expr {$t + abs($level - $v) / $rate}]
        lappend points [format %.9g $t] $level
        set v $level
    }
    return [list "pwl([join $points { }])" [format %.9g $t]]
}

# A pwl and its stop (ramp's) after a power-up: VDD from 0 V to the pwl's first level in rise, held
# there until settle, when the pwl begins. Returns {pwl stop offset}, offset the pwl's new start.
proc ::danis::trip::powerup {pwl stop} {
    variable rise
    variable settle
    if {![regexp {^pwl\((.*)\)$} $pwl -> body] || [llength $body] % 2 != 0} {
        error "danis: \"$pwl\" is no pwl from time 0"
    }
    foreach value $body {
        if {![string is double -strict $value]} {
            error "danis: \"$pwl\" is no pwl from time 0"
        }
    }
    if {[lindex $body 0] != 0} {
        error "danis: \"$pwl\" is no pwl from time 0"
    }
    set points [list 0 0 [format %.9g $rise] [lindex $body 1]]
    foreach {t v} $body {
        lappend points [format %.9g [expr {$t + $settle}]] $v
    }
    return [list "pwl([join $points { }])" [format %.9g [expr {$stop + $settle}]] $settle]
}

# A ramp deck: the block's instance line (its supply on vdd and 0, trim pins trim0..trim3), the trim
# code, temp, the dc supply of an op and the pwl of the ramp, nodesets, and the control lines before
# and after the transient (ops, meas and echo). Integrates with gear on steps of at most step seconds.
proc ::danis::trip::deck {title header netlist instance pins temp dc pwl stop step nodesets before after {uic 0}} {
    set lines [list "* $title" ".include $header" ".include $netlist" ".temp $temp" $instance \
        {*}$pins "VDD vdd 0 dc $dc $pwl" "BHALF half 0 v = v(vdd) / 2"]
    if {$nodesets ne ""} {
        lappend lines ".nodeset $nodesets"
    }
    variable gmin
    variable trtol
    lappend lines ".control" "set num_threads = 1" "option method=gear gmin=$gmin trtol=$trtol" {*}$before \
        "tran $step [format %.9g $stop] 0 $step[expr {$uic ? { uic} : {}}]" {*}$after ".endc" ".end"
    return [join $lines \n]\n
}

# The values of names in an ngspice run's output, each from a line "name = number": a dict. An error
# where a name is missing, printed twice or not a number.
proc ::danis::trip::figures {text names} {
    set out [dict create]
    foreach name $names {
        set found [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $found] == 0} {
            error "danis: the run printed no $name"
        }
        if {[llength $found] > 2} {
            error "danis: the run printed $name more than once"
        }
        set value [lindex $found 1]
        if {![string is double -strict $value]} {
            error "danis: the run printed $name = $value, which is no number"
        }
        dict set out $name $value
    }
    return $out
}

# Control lines after a transient that print the greatest magnitude each node of nodes reached, as
# TAG_1_v, TAG_2_v and so on.
proc ::danis::trip::guard {tag nodes} {
    set lines {}
    set index 0
    foreach node $nodes {
        incr index
        lappend lines "let ${tag}_$index = abs(v($node))" "meas tran ${tag}_${index}_max max ${tag}_$index" \
            "echo \"${tag}_${index}_v = \$&${tag}_${index}_max\""
    }
    return $lines
}

# An error where a node that guard printed under tag reached more than limit volts: the kit's
# xhigh_po resistance turns negative some tens of volts across, and a solve can settle there.
proc ::danis::trip::guarded {text tag nodes limit} {
    set index 0
    foreach node $nodes {
        incr index
        set value [dict get [figures $text ${tag}_${index}_v] ${tag}_${index}_v]
        if {$value > $limit} {
            error "danis: v($node) reached $value V, past $limit V: the run left the circuit's state"
        }
    }
}

# Control lines that print each node's voltage at time offset, as state_1, state_2 and so on; checks
# is a list of {node least greatest}.
proc ::danis::trip::state {offset checks} {
    set lines {}
    set index 0
    foreach check $checks {
        incr index
        lappend lines "meas tran state_$index find v([lindex $check 0]) at=$offset"
    }
    return $lines
}

# An error where a node that state printed lies outside its range: the block is not in the state
# that the bench starts from.
proc ::danis::trip::running {text checks} {
    set index 0
    foreach check $checks {
        incr index
        lassign $check node least greatest
        set value [dict get [figures $text state_$index] state_$index]
        if {$value < $least || $value > $greatest} {
            error "danis: v($node) at the ramp's start is $value V, outside $least to $greatest V"
        }
    }
}

# Runs the deck that build (a command, given each of modes in turn, by default op and powerup)
# writes, in path's folder, and returns the figures names of the first run that passes. A run fails
# where a guarded node leaves the supply, the start is not the running state of checks, ngspice
# fails, or verify (a command given the figures) fails, the first of these that holds; the last
# run's failure is the error. Where final (a command given a failure's message) answers true, no
# further run is tried.
proc ::danis::trip::solve {path build names guarded checks limit {verify {}} {modes {op powerup}} {final {}}} {
    set reasons {}
    foreach mode $modes {
        unset -nocomplain line
        set t0 [clock milliseconds]
        ::danis::util::write_atomic $path [{*}$build $mode]
        set failed [catch {
            set crashed [catch {exec sh -c {cd "$0" && ngspice -b "$1" 2>&1} [file dirname $path] $path} out]
            # a run off the circuit's state explains a wrong start, and a wrong start a failed measure
            set off [catch {guarded $out guard $guarded $limit} away]
            if {$off && ![string match "*printed no*" $away]} {
                error $away
            }
            set wrong [catch {running $out $checks} why]
            if {$wrong && ![string match "*printed no*" $why]} {
                error $why
            }
            if {[regexp -line {^Error.*$} $out line] || $crashed} {
                error "ngspice failed: [expr {[info exists line] ? $line : [lindex [split $out \n] end]}]"
            }
            if {$wrong} {
                error $why
            }
            if {$off} {
                error $away
            }
            set values [figures $out $names]
            if {$verify ne ""} {
                {*}$verify $values
            }
        } err]
        set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
        if {!$failed} {
            puts stderr [format "%s: the run from %s took %.1f s" [file tail $path] $mode $seconds]
            return $values
        }
        lappend reasons "from $mode: $err"
        puts stderr [format "%s: the run from %s failed after %.1f s: %s" [file tail $path] $mode $seconds $err]
        if {$final ne "" && [{*}$final $err]} {
            break
        }
    }
    error "danis: $path: [join $reasons {; }]"
}

# The falling trip of every code from the trip u of code c0 and the taps' ratios (VTAP / VDD, one a
# code from 0 up): the comparator turns where VTAP reaches the same VREF, so the trip scales as
# 1 / ratio.
proc ::danis::trip::trips {u ratios c0} {
    if {![string is double -strict $u] || $u <= 0} {
        error "danis: the trip \"$u\" is no positive number"
    }
    if {[llength $ratios] < 2} {
        error "danis: [llength $ratios] tap ratio: at least two codes are needed"
    }
    if {![string is integer -strict $c0] || $c0 < 0 || $c0 >= [llength $ratios]} {
        error "danis: the untrimmed code \"$c0\" is none of the [llength $ratios] codes"
    }
    foreach r $ratios {
        if {![string is double -strict $r] || $r <= 0 || $r >= 1} {
            error "danis: the tap ratio \"$r\" is not between 0 and 1"
        }
    }
    set reference [lindex $ratios $c0]
    return [lmap r $ratios {expr {$u * $reference / $r}}]
}

# What the codes reach, from trips: a dict of step (the largest change between adjacent codes), up
# (the highest trip minus code c0's) and down (code c0's trip minus the lowest).
proc ::danis::trip::codes {u ratios c0} {
    set trips [trips $u $ratios $c0]
    set step 0.0
    for {set c 1} {$c < [llength $trips]} {incr c} {
        set step [expr {max($step, abs([lindex $trips $c] - [lindex $trips $c-1]))}]
    }
    set own [lindex $trips $c0]
    return [dict create step $step up [expr {[tcl::mathfunc::max {*}$trips] - $own}] \
        down [expr {$own - [tcl::mathfunc::min {*}$trips]}]]
}

# The body coefficients of res_xhigh_po from the kit's models (the continuous models_resistors.spice,
# with its sheet resistance from parameters_res_nom.spice): a dict of tc1, tc2 and tnom. The card
# gives tc1 as an expression of the sheet resistance, -A - B x rs, which is read as such and no
# other way.
proc ::danis::trip::card {{models {}} {parameters {}}} {
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set dir [file join $root sky130A libs.tech combined continuous]
    if {$models eq ""} {set models [file join $dir models_resistors.spice]}
    if {$parameters eq ""} {set parameters [file join $dir parameters_res_nom.spice]}
    set text [::danis::util::read_file $models]
    set start [string first ".subckt  sky130_fd_pr__res_xhigh_po " $text]
    set stop [string first ".ends sky130_fd_pr__res_xhigh_po" $text]
    if {$start < 0 || $stop < $start} {
        error "danis: $models holds no subcircuit sky130_fd_pr__res_xhigh_po"
    }
    set body [string range $text $start $stop]
    set number {[-+]?[0-9.]+(?:e[-+]?[0-9]+)?}
    set form [string map [list N $number] {^\.model resbody r tc1 = \{(N)-(N)\*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2 = (N) tnom = (N)\s*$}]
    if {[regexp -all -line {^\.model resbody } $body] != 1 || ![regexp -line $form $body -> a b tc2 tnom]} {
        error "danis: the model resbody of res_xhigh_po in $models is not in the form tc1 = (A - B x rs), tc2, tnom"
    }
    set text [::danis::util::read_file $parameters]
    set form [string map [list N $number] {^\.param sw_sky130_fd_pr__res_xhigh_po_rs = \{(N)\+corner_factor}]
    if {![regexp -line $form $text -> rs]} {
        error "danis: $parameters gives no sheet resistance of res_xhigh_po"
    }
    foreach value [list $a $b $tc2 $tnom $rs] {
        if {![string is double -strict $value]} {
            error "danis: a coefficient of res_xhigh_po reads \"$value\", no number"
        }
    }
    return [dict create tc1 [expr {$a - $b * $rs}] tc2 $tc2 tnom $tnom]
}

# The card's body factor at temp (C): 1 + tc1 dT + tc2 dT^2, dT = temp - tnom.
proc ::danis::trip::card_factor {card temp} {
    set dt [expr {$temp - [dict get $card tnom]}]
    return [expr {1.0 + [dict get $card tc1] * $dt + [dict get $card tc2] * $dt * $dt}]
}

# A netlist's text with every res_xhigh_po instance's l scaled by the card's body factor at temp:
# ngspice applies no coefficient to the body, so a longer body stands in for it (the heads, under
# 0.1 % of a segment, keep their own). An error where the netlist holds no such instance, or one
# without a plain l.
proc ::danis::trip::card_netlist {text temp {card {}}} {
    if {$card eq ""} {
        set card [card]
    }
    set f [card_factor $card $temp]
    set out {}
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^X\S*(\s+\S+){3}\s+sky130_fd_pr__res_xhigh_po_\S+} $line]} {
            if {![regexp {^(.*\sl=)(\S+)(.*)$} $line -> head l tail] || ![string is double -strict $l]} {
                error "danis: no plain l on the resistor line \"$line\""
            }
            set line $head[format %.6g [expr {$l * $f}]]$tail
            incr count
        }
        lappend out $line
    }
    if {$count == 0} {
        error "danis: the netlist holds no res_xhigh_po instance"
    }
    return [join $out \n]
}

package provide danis::trip 0.1
