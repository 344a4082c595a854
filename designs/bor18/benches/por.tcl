# The power-up bench of bor18, a command that signoff runs at each corner and temperature: the
# extracted block from all nodes at 0 V, VDD through 10 Ohm rising at 1 V/ms and in 1 us, and at -40 C
# after the 1 us power-up, dips of 20 us to 0.9 V and to 0 V. Each window prints release_v, rises,
# full_falls, release_us, vref_err_pct and rdy_end_frac (danis::por::window); the 1 V/ms run also
# prints rstn_max_frac.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::nodeset
package require danis::por
package require danis::util

set vdd $::env(SIGNOFF_VDD)
set temp $::env(SIGNOFF_TEMP)
set rate 1000.0
# VREF's largest deviation is read over each window's last 50 us
set tail 50e-6
set hold 100e-6
set settle 200e-6
# the dips run where the reference is slowest to come back
set dips [expr {$temp <= -40 ? {0.9 0} : {}}]
set dip 20e-6
set edge 1e-6
set columns {vdd v(vdd) rstn v(rstn) vref v(xb.vref) rdy v(xb.rdy) vtap v(xb.vtap) rh v(xb.rh)}
# nodes that stay within the supply in magnitude in any state of the block
set guarded {vref rdy rstn vtap rh}
# A run that fails is run again at reltol 1e-4, then also at half the step: a step at the start-up's
# kick has carried the ladder onto the kit xhigh_po's negative-resistance branch (RH at 6.7 V, tt,
# -40 C, on the schematic), and Newton has stalled there ("Timestep too small", tt, -40 C, extracted).
set modes {{{} 1} {reltol=1e-4 1} {reltol=1e-4 0.5}}

# trim pins at code through 1 kOhm to VDD or VSS
proc pins {code} {
    set lines {}
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "RT$bit trim$bit [expr {($code >> $bit) & 1 ? {vdd} : {0}}] 1k"
    }
    return $lines
}

# a pwl from 0 V through points, a list of {time volts}
proc pwl {points} {
    set body {0 0}
    foreach point $points {
        lappend body {*}[lmap value $point {format %.9g $value}]
    }
    return "pwl([join $body { }])"
}

proc deck {title netlist code pwl stop step mode file} {
    return [join [list "* $title" ".include $::env(SIGNOFF_HEADER)" ".include $netlist" ".temp $::temp" \
        "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18" {*}[pins $code] "VSUP sup 0 $pwl" "RSUP sup vdd 10" \
        "CRSTN rstn 0 50f" ".control" "set num_threads = 1" "option method=gear gmin=1e-12 trtol=1 $mode" \
        "tran $step [format %.9g $stop] 0 $step uic" "set wr_singlescale" "set wr_vecnames" \
        "wrdata $file.txt [join [dict values $::columns]]" ".endc" ".end"] \n]\n
}

# The trace of the first of modes whose run passes; an error with every run's reason where none does
proc run {title pwl stop step} {
    set reasons {}
    set index 0
    foreach mode $::modes {
        lassign $mode options factor
        set t0 [clock milliseconds]
        set file [expr {[incr index] > 1 ? "${::name}_$index" : $::name}]
        set deck [deck $title $::env(SIGNOFF_NETLIST) $::c0 $pwl $stop [expr {$step * $factor}] $options $file]
        set failed [catch {attempt $file $deck} trace]
        set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
        puts stderr [format "por: %s%s%s %s after %.1f s%s" $::name [expr {$options eq "" ? "" : " at $options"}] \
            [expr {$factor == 1 ? "" : ", step x $factor"}] [expr {$failed ? "failed" : "ran"}] $seconds \
            [expr {$failed ? ": $trace" : ""}]]
        if {!$failed} {
            return $trace
        }
        lappend reasons $trace
    }
    error [join $reasons "; "]
}

# Runs a deck as file.sp in the run's folder and returns its trace; an error where ngspice fails or
# a guarded node leaves the supply
proc attempt {file deck} {
    set dir $::env(SIGNOFF_DIR)
    ::danis::util::write_atomic [file join $dir $file.sp] $deck
    file delete [file join $dir $file.txt]
    set crashed [catch {exec sh -c {cd "$0" && ngspice -b "$1.sp" > "$1.out" 2>&1} $dir $file}]
    set out [::danis::util::read_file [file join $dir $file.out]]
    # ngspice's own words stay in file.out: signoff voids a command whose output quotes them
    if {[regexp -line {^(doAnalyses:.*|Error.*)$} $out] || $crashed} {
        error "$file: ngspice stopped short (its words in $file.out)"
    }
    set trace [::danis::por::trace [file join $dir $file.txt] $::columns]
    foreach key $::guarded {
        foreach value [dict get $trace $key] {
            if {abs($value) > $::vdd + 0.1} {
                error "$file: v($key) reached $value V: the run left the circuit's state"
            }
        }
    }
    return $trace
}

proc report {trace from to running} {
    set v [::danis::por::window $trace $from $to $running $::tail]
    puts [format "release_v = %.4f" [dict get $v release_v]]
    puts "rises = [dict get $v rises]"
    puts "full_falls = [dict get $v full_falls]"
    puts [format "release_us = %.3f" [dict get $v release_us]]
    puts [format "vref_err_pct = %.4f" [dict get $v vref_err_pct]]
    puts [format "rdy_end_frac = %.4f" [dict get $v rdy_end_frac]]
}

if {[catch {
    set c0 [dict get [::danis::ladder::read [file join $root designs bor18 trim.tcl]] c0]
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set running [dict get [::danis::nodeset::at $table $::env(SIGNOFF_CORNER) $temp] vref]

    set name slow
    set rise [expr {$vdd / $rate}]
    set stop [expr {$rise + $hold}]
    set trace [run "bor18 powered up at 1 V/ms" [pwl [list [list $rise $vdd]]] $stop 1e-6]
    report $trace 0 $stop $running
    puts [format "rstn_max_frac = %.4g" [::danis::por::hold $trace 0.6 1.5]]

    set name fast
    set stimulus [::danis::por::stimulus $vdd $edge $settle $dips $dip]
    set windows [dict get $stimulus windows]
    set title "bor18 powered up in 1 us[expr {[llength $dips] ? ", then dips to [join $dips { and }] V" : ""}]"
    set trace [run $title [pwl [dict get $stimulus points]] [lindex $windows end end] 0.2e-6]
    foreach window $windows {
        report $trace {*}$window $running
    }
} err]} {
    puts stderr "por: $err"
    exit 1
}
