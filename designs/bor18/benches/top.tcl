# What the benches of the block bor18 share: its instance, the state a ramp starts from, and a deck
# builder and the call of danis::trip::solve with the block's checks. Sourced by trim.tcl, trimcodes.tcl and window.tcl.
package require danis::nodeset
package require danis::trip
package require danis::util

set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set step 1e-6
set vdd 1.8
set limit [expr {$vdd + 0.1}]
# nodes that stay within the supply in any state of the block
set guarded {xb.vref xb.vtap xb.rh xb.xl_hs xb.cmpo xb.rdy rstn}
# A run's accepted time points, at most, as a multiple of the ramp's length in steps: a run that
# needs more has left the block's path (one took 18 minutes), and its measures then fail.
set points 3
# the running state at the top of a ramp, and VREF's spread over the hold before it
set checks [list {xb.vref 0.45 0.75} [list xb.rdy 1.6 $limit] [list xb.cmpo 1.6 $limit] [list rstn 1.6 $limit]]
set spread 1e-3
# a run that reads the falling trip ends once RSTN has fallen
set after_fall {{stop when time > $from when v(rstn) < 0.5}}

proc nodesets {netlist table temp} {
    return [::danis::nodeset::block [::danis::util::read_file $netlist] $table $::env(SIGNOFF_CORNER) $temp \
        $::vdd xb.]
}

# VREF's least and greatest over the hold from start to end, printed as vref_spread_v
proc spread_lines {start end} {
    return [list "meas tran vref_least min v(xb.vref) from=$start to=$end" \
        "meas tran vref_most max v(xb.vref) from=$start to=$end" "let vref_spread = vref_most - vref_least" \
        {echo "vref_spread_v = $&vref_spread"}]
}

# An error where VREF moved by more than spread over the hold: the block had not settled
proc settled {values} {
    if {[dict get $values vref_spread_v] > $::spread} {
        error "VREF moved [dict get $values vref_spread_v] V over the hold before the ramp: not settled"
    }
}

# the runs a bench tries in turn: from an operating point, the same at reltol 1e-4 with source
# stepping where the operating point needs stepping, the same with gmin stepping on a quarter of
# the step, from a power-up
set modes {op tight fine powerup}

# RDY low at the start with VREF in range ends the runs: at every sample where it was tried, the
# tighter run and the power-up gave no trip either, and a power-up that swings takes minutes
proc final {message} {
    return [regexp {v\(xb\.rdy\) at the ramp's start} $message]
}

# the time at which a pwl's last segment starts
proc turn {pwl} {
    if {![regexp {^pwl\((.*)\)$} $pwl -> body] || [llength $body] < 4} {
        error "\"$pwl\" is no pwl of two points or more"
    }
    return [lindex $body end-3]
}

# A deck of the block on the ramp from VDD through levels, started from an operating point (op,
# tight, fine) or from a power-up; every $from in before and measures becomes the ramp's start, and
# every $turn the start of its last segment.
proc top_deck {title netlist nodesets temp pins levels before measures mode} {
    lassign [::danis::trip::ramp $::vdd 10e-6 $levels] pwl stop
    set from 0
    set dc $::vdd
    set step $::step
    if {$mode eq "powerup"} {
        lassign [::danis::trip::powerup $pwl $stop] pwl stop from
        set dc 0
    }
    if {$mode eq "tight"} {
        # gmin stepping settled on the xhigh_po's negative branch where source stepping did not
        set before [list "option reltol=1e-4 gminsteps=0" {*}$before]
    }
    if {$mode eq "fine"} {
        # one step of 1 us at CMPO's edge reached the xhigh_po's negative branch at sf, -40 C
        set step [expr {$::step / 4}]
        set before [list "option reltol=1e-4" {*}$before]
    }
    set before [list "stop after [expr {int($::points * $stop / $step)}]" {*}$before]
    set map [list {$from} $from {$turn} [turn $pwl]]
    set hold [expr {$mode eq "powerup" ? [list [expr {$from - 50e-6}] $from] : {0 10e-6}}]
    set after [list {*}[string map $map $measures] {*}[::danis::trip::state $from $::checks] \
        {*}[spread_lines {*}$hold] {*}[::danis::trip::guard guard $::guarded]]
    return [::danis::trip::deck "$title, from $mode" $::env(SIGNOFF_HEADER) $netlist $::instance $pins \
        $temp $dc $pwl $stop $step $nodesets [string map $map $before] $after [expr {$mode eq "powerup"}]]
}

# Runs build through danis::trip::solve with the block's checks, as name.sp in the run's folder, and
# returns the figures names.
proc solve_top {name build names} {
    set v [::danis::trip::solve [file join $::env(SIGNOFF_DIR) $name.sp] $build [list {*}$names vref_spread_v] \
        $::guarded $::checks $::limit settled $::modes final]
    return [dict remove $v vref_spread_v]
}
