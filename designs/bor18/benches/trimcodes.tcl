# The trimcodes bench of bor18, a command that signoff runs at each corner, temperature and sample: the
# tap ratio VTAP / VDD of every code at VDD = 1.8 V, the falling trip of the untrimmed code on a 1 V/ms
# ramp, and from these the trip of every code.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::nodeset
package require danis::trip
package require danis::util

set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set step 1e-6
set vdd 1.8
set guarded {xb.vref xb.vtap xb.rh xb.xl_hs}

# an op at VDD's dc value for each code, then the code c0 again for the ramp
proc ratio_lines {c0} {
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vbit$bit dc = [expr {($code >> $bit) & 1}]"
        }
        lappend lines op "let ratio_$code = v(xb.vtap) / v(vdd)" "echo \"ratio_$code = \$&ratio_$code\""
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "alter vbit$bit dc = [expr {($c0 >> $bit) & 1}]"
    }
    return $lines
}

if {[catch {
    set ladder [::danis::ladder::read [file join $root designs bor18 trim.tcl]]
    set c0 [dict get $ladder c0]
    set temp $::env(SIGNOFF_TEMP)
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set nodesets [::danis::nodeset::block [::danis::util::read_file $::env(SIGNOFF_NETLIST)] $table \
        $::env(SIGNOFF_CORNER) $temp $vdd xb.]
    lassign [::danis::trip::ramp $vdd 10e-6 {1.48}] pwl stop
    set deck [::danis::trip::deck "trimcodes: every code's tap ratio, then code $c0 on a falling ramp at $temp C" \
        $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $instance [::danis::trip::pins $c0] $temp $vdd $pwl $stop $step $nodesets \
        [ratio_lines $c0] [list {meas tran untrimmed_v find v(vdd) when v(rstn)=v(half) fall=1} \
        {*}[::danis::trip::guard guard $guarded]]]
    set path [file join $::env(SIGNOFF_DIR) trimcodes.sp]
    ::danis::util::write_atomic $path $deck
    set t0 [clock milliseconds]
    if {[catch {exec sh -c {cd "$0" && ngspice -b "$1" 2>&1} $::env(SIGNOFF_DIR) $path} out]
            || [regexp -line {^Error} $out]} {
        error "ngspice failed on $path:\n$out"
    }
    ::danis::trip::guarded $out guard $guarded [expr {$vdd + 0.1}]
    puts stderr [format "trimcodes: the run took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set names [list untrimmed_v]
    for {set code 0} {$code < 16} {incr code} {
        lappend names ratio_$code
    }
    set v [::danis::trip::figures $out $names]
    set ratios [lmap code [lsearch -all -inline $names ratio_*] {dict get $v $code}]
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
