#!/usr/bin/env tclsh
# tools/ladder_dc.tcl -- bor18_ladder's extracted tap ratios against danis::ladder::trips.
#   tclsh tools/ladder_dc.tcl ?CORNER? ?TEMP?
# Needs the extracted ladder of `signoff run signoff/bor18.toml --only pex`; runs
# designs/bor18/benches/ladder_dc.sp on it and prints a table a code: the design's falling trip, VTAP /
# VDD with the hysteresis segment shorted, the trip it gives with the description's VREF, the step
# from the code below, and the rising trip's distance above the falling one.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::util

lassign [list tt 27] corner temp
if {$argc > 0} {set corner [lindex $argv 0]}
if {$argc > 1} {set temp [lindex $argv 1]}

if {[catch {
    set extracted [file join $root build signoff bor18 netlists bor18_ladder.spice]
    if {![file readable $extracted]} {
        error "no extracted ladder at $extracted; run signoff run signoff/bor18.toml --only pex first"
    }
    set dir [file join $root build scratch ladder]
    file mkdir $dir
    file copy -force $extracted [file join $dir bor18_ladder.spice]
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    ::danis::util::write_atomic [file join $dir corner.spice] ".lib $lib $corner\n.temp $temp\n"
    set out [exec sh -c {cd "$0" && ngspice -b designs/bor18/benches/ladder_dc.sp 2>&1} $root]
    set measured [::danis::ladder::dc_ratios $out]

    set d [::danis::ladder::read [file join $root designs bor18 trim.tcl]]
    set vref [expr {1000 * [dict get $d vref]}]
    set trips [::danis::ladder::trips $d]
    puts "| code | tap | design trip (mV) | VTAP / VDD | trip (mV) | difference (mV) | step (mV) | hysteresis (mV) |"
    puts "|---|---|---|---|---|---|---|---|"
    set previous ""
    foreach code [lsearch -all [dict get $d codes] *] tap [dict get $d codes] design $trips \
            closed [dict get $measured closed] open [dict get $measured open] {
        set trip [expr {$vref / $closed}]
        set step [expr {$previous eq "" ? "" : [format %.3f [expr {$trip - $previous}]]}]
        puts [format "| %d | %s | %.3f | %.7f | %.3f | %+.3f | %s | %.2f |" $code $tap [expr {1000 * $design}] \
            $closed $trip [expr {$trip - 1000 * $design}] $step [expr {$vref / $open - $trip}]]
        set previous $trip
    }
    set ratios [::danis::ladder::ratios $d]
    puts [format "RH / VDD: %.7f (design %.7f), at %s, %s C" [lindex [dict get $measured rhfrac] 0] \
        [dict get $ratios rh] $corner $temp]
} err]} {
    puts stderr "ladder_dc: $err"
    exit 1
}
