# The trimcodes bench of bor18, a command that signoff runs at each corner, temperature and sample: the
# tap ratio VTAP / VDD of every code at VDD = 1.8 V, the falling trip of the untrimmed code on a 1 V/ms
# ramp, and from these the trip of every code.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
source [file join $root designs bor18 benches top.tcl]

set untrimmed {{meas tran untrimmed_v find v(vdd) when v(rstn)=v(half) fall=1 from=$from}}

# each code's tap and VDD at the ramp's start; the mux draws no current, so the tap is VTAP at
# that code
proc tap_lines {taps} {
    set lines [list {meas tran vdd_v find v(vdd) at=$from}]
    set code 0
    foreach tap $taps {
        lappend lines "meas tran tap_$code find v(xb.xl_[string tolower $tap]) at=\$from"
        incr code
    }
    return $lines
}

if {[catch {
    set ladder [::danis::ladder::read [file join $root designs bor18 trim.tcl]]
    set c0 [dict get $ladder c0]
    set temp $::env(SIGNOFF_TEMP)
    set netlist $::env(SIGNOFF_NETLIST)
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set taps [dict get $ladder codes]
    set names [list untrimmed_v vdd_v]
    for {set code 0} {$code < [llength $taps]} {incr code} {
        lappend names tap_$code
    }
    set build [list top_deck "trimcodes: every code's tap, then code $c0 on a falling ramp at $temp C" \
        $netlist [nodesets $netlist $table $temp] $temp [::danis::trip::pins $c0] {1.48} $::after_fall \
        [list {*}$untrimmed {*}[tap_lines $taps]]]
    set v [solve_top trimcodes $build $names]
    set ratios [lmap name [lsearch -all -inline $names tap_*] {expr {[dict get $v $name] / [dict get $v vdd_v]}}]
    set u [expr {1000 * [dict get $v untrimmed_v]}]
    set codes [::danis::trip::codes $u $ratios $c0]
    puts [format "untrimmed_mv = %.3f" $u]
    foreach name {step up down} {
        puts [format "%s_mv = %.3f" $name [dict get $codes $name]]
    }
} err]} {
    puts stderr "trimcodes: $err"
    exit 1
}
