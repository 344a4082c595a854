# The dip bench of bor18, a command that signoff runs at each corner and temperature: the extracted
# block from its operating point at {vdd} with the reset released. VDD dips by 0.3 V for 1 us (50 ns
# edges), which the comparator's deglitch and RDY ride through; rstn_min_v is RSTN's least over the
# dip and the 300 us after it. Then VDD dips to 1.2 V for 2 us, which drops RDY; restart_us is the
# time from RDY's return to RSTN rising through VDD/2. RSTN is unloaded.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::nodeset
package require danis::trip
package require danis::util

set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set edge 50e-9
set first 10e-6
set second 320e-6
set deep 1.2
# the run ends once RSTN is at 90 % of VDD after the second dip, or 300 us after it
set span 300e-6
set step 1e-6
set limit [expr {$::env(SIGNOFF_VDD) + 0.1}]
set guarded {xb.vref xb.vtap xb.rh xb.rdy xb.cmpo rstn}
set checks [list {xb.vref 0.45 0.75} [list xb.rdy 1.6 $limit] [list xb.cmpo 1.6 $limit] [list rstn 1.6 $limit]]
set measures [list "meas tran rstn_least min v(rstn) from=$first to=$second" {echo "rstn_min_v = $&rstn_least"} \
    "meas tran t_ready when v(xb.rdy)=v(half) rise=1 from=$second" \
    "meas tran t_rise when v(rstn)=v(half) rise=1 from=$second" \
    "let restart = (t_rise - t_ready) * 1e6" {echo "restart_us = $&restart"}]

# the trim pins at the untrimmed code
proc pins {} {
    return [::danis::trip::pins [dict get [::danis::ladder::read [file join $::root designs bor18 trim.tcl]] c0]]
}

# a dip from vdd to level for hold seconds, starting at start, as pwl points
proc dip {start vdd level hold} {
    return [list $start $vdd [expr {$start + $::edge}] $level [expr {$start + $::edge + $hold}] $level \
        [expr {$start + 2 * $::edge + $hold}] $vdd]
}

# a deck from the operating point (op), or the same at reltol 1e-4 with source stepping (tight)
proc build {netlist nodesets temp mode} {
    set vdd $::env(SIGNOFF_VDD)
    set points [list 0 $vdd {*}[dip $::first $vdd [expr {$vdd - 0.3}] 1e-6] {*}[dip $::second $vdd $::deep 2e-6]]
    set pwl "pwl([join [lmap value $points {format %.9g $value}] { }])"
    # RDY may fall only after VDD is back: 1.8 us late at worst, on a 2 us dip (rdy_fall_us)
    set after_dip [format %.9g [expr {$::second + 22e-6}]]
    set before [list "stop when time > $after_dip when v(rstn) > [format %.4g [expr {0.9 * $vdd}]]"]
    if {$mode eq "tight"} {
        # gmin stepping settled on the xhigh_po's negative branch where source stepping did not
        set before [list "option reltol=1e-4 gminsteps=0" {*}$before]
    }
    set after [list {*}$::measures {*}[::danis::trip::state 0 $::checks] \
        {*}[::danis::trip::guard guard $::guarded]]
    return [::danis::trip::deck "dip: two dips of VDD from $vdd V at $temp C, from $mode" \
        $::env(SIGNOFF_HEADER) $netlist $::instance [pins] $temp $vdd $pwl [expr {$::second + $::span}] \
        $::step $nodesets $before $after]
}

if {[catch {
    set temp $::env(SIGNOFF_TEMP)
    set netlist $::env(SIGNOFF_NETLIST)
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set nodesets [::danis::nodeset::block [::danis::util::read_file $netlist] $table $::env(SIGNOFF_CORNER) \
        $temp $::env(SIGNOFF_VDD) xb.]
    set v [::danis::trip::solve [file join $::env(SIGNOFF_DIR) dip.sp] [list build $netlist $nodesets $temp] \
        {rstn_min_v restart_us} $guarded $checks $limit {} {op tight}]
    puts [format "rstn_min_v = %.4f" [dict get $v rstn_min_v]]
    puts [format "restart_us = %.3f" [dict get $v restart_us]]
} err]} {
    puts stderr "dip: $err"
    exit 1
}
