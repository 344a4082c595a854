# The trimcodes bench of bor18, a command that signoff runs at each corner, temperature and sample: the
# tap ratio VTAP / VDD of every code at VDD = 1.8 V, the falling trip of the untrimmed code on a 1 V/ms
# ramp, and from these the trip of every code.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::trip
package require danis::util

set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set step 0.5e-6
set nodesets "v(xb.xr_vg) = 0.8 v(xb.xr_a) = 0.6 v(xb.xr_b) = 0.6 v(xb.xr_nb8) = 0.55 v(xb.vref) = 0.6\
    v(xb.xr_t) = 0.2 v(xb.xr_xl) = 0.8 v(xb.vbn) = 0.5 v(xb.xr_x) = 1.72 v(xb.xr_su) = 0 v(xb.xr_vh) = 0.2\
    v(xb.rdy) = 1.72 v(xb.rh) = 0.737 v(xb.xr_vf) = 0.6 v(xb.xr_a70) = 0.46 v(xb.xr_t2) = 0.2\
    v(xb.xr_t3) = 0.15 v(xb.xr_vs) = 0.1 v(xb.cmpo) = 1.72 v(rstn) = 1.72"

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
    lassign [::danis::trip::ramp 1.72 10e-6 {1.48}] pwl stop
    set deck [::danis::trip::deck "trimcodes: every code's tap ratio, then code $c0 on a falling ramp at $temp C" \
        $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $instance $c0 $temp 1.8 $pwl $stop $step $nodesets \
        [ratio_lines $c0] [list {meas tran untrimmed_v find v(vdd) when v(rstn)=v(half) fall=1} \
        {echo "untrimmed_v = $&untrimmed_v"}]]
    set path [file join $::env(SIGNOFF_DIR) trimcodes.sp]
    ::danis::util::write_atomic $path $deck
    set t0 [clock milliseconds]
    if {[catch {exec sh -c {cd "$0" && ngspice -b "$1" 2>&1} $::env(SIGNOFF_DIR) $path} out]
            || [regexp -line {^Error} $out]} {
        error "ngspice failed on $path:\n$out"
    }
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
