# The trimcodes bench of bor18, a command that signoff runs at each corner, temperature and sample: the
# tap ratio VTAP / VDD of every code at VDD = 1.8 V, the falling trip of the untrimmed code on a 1 V/ms
# ramp, and from these the trip of every code.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
source [file join $root designs bor18 benches top.tcl]

set untrimmed {{meas tran untrimmed_v find v(vdd) when v(rstn)=v(half) fall=1 from=$from}}

# an op at VDD's dc value for each code, with CMPO's level, then the code c0 again for the ramp
proc ratio_lines {c0} {
    set lines {}
    for {set code 0} {$code < 16} {incr code} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vbit$bit dc = [expr {($code >> $bit) & 1}]"
        }
        lappend lines op "let ratio_$code = v(xb.vtap) / v(vdd)" "echo \"ratio_$code = \$&ratio_$code\"" \
            "let cmpo_$code = v(xb.cmpo)" "echo \"cmpo_$code = \$&cmpo_$code\""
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
    set netlist $::env(SIGNOFF_NETLIST)
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set names [list untrimmed_v]
    for {set code 0} {$code < 16} {incr code} {
        lappend names ratio_$code cmpo_$code
    }
    set build [list top_deck "trimcodes: every code's tap ratio, then code $c0 on a falling ramp at $temp C" \
        $netlist [nodesets $netlist $table $temp] $temp [::danis::trip::pins $c0] {1.48} [ratio_lines $c0] \
        $untrimmed]
    set v [::danis::trip::solve [file join $::env(SIGNOFF_DIR) trimcodes.sp] $build $names $guarded $checks \
        $limit]
    # the hysteresis switch closed at every op
    for {set code 0} {$code < 16} {incr code} {
        if {[dict get $v cmpo_$code] < 0.9 * $vdd} {
            error "CMPO at [dict get $v cmpo_$code] V in the op of code $code: the hysteresis switch was open"
        }
    }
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
