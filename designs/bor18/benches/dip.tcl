# The dip bench of bor18, a command that signoff runs at each corner and temperature: the extracted
# block from its operating point at {vdd} with the reset released. VDD dips by 0.3 V for 1 us (50 ns
# edges), which the comparator's deglitch and RDY ride through; rstn_min_v is RSTN's least over the
# dip and the 300 us after it. Then VDD dips to 1.2 V for 2 us, which drops RDY; restart_us is the
# time from RDY's return to RSTN rising through VDD/2. RSTN is unloaded.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
source [file join $root designs bor18 benches released.tcl]

set edge 50e-9
set first 10e-6
set second 320e-6
set deep 1.2
# the run ends once RSTN is at 90 % of VDD after the second dip, or 300 us after it
set span 300e-6
set measures [list "meas tran rstn_least min v(rstn) from=$first to=$second" {echo "rstn_min_v = $&rstn_least"} \
    "meas tran t_ready when v(xb.rdy)=v(half) rise=1 from=$second" \
    "meas tran t_rise when v(rstn)=v(half) rise=1 from=$second" \
    "let restart = (t_rise - t_ready) * 1e6" {echo "restart_us = $&restart"}]

# a dip from vdd to level for hold seconds, starting at start, as pwl points
proc dip {start vdd level hold} {
    return [list $start $vdd [expr {$start + $::edge}] $level [expr {$start + $::edge + $hold}] $level \
        [expr {$start + 2 * $::edge + $hold}] $vdd]
}

proc build {nodesets mode} {
    set vdd $::env(SIGNOFF_VDD)
    set points [list 0 $vdd {*}[dip $::first $vdd [expr {$vdd - 0.3}] 1e-6] {*}[dip $::second $vdd $::deep 2e-6]]
    # RDY may fall only after VDD is back: 1.8 us late at worst, on a 2 us dip (rdy_fall_us)
    set after_dip [format %.9g [expr {$::second + 22e-6}]]
    set before [list "stop when time > $after_dip when v(rstn) > [format %.4g [expr {0.9 * $vdd}]]"]
    return [released_deck "dip: two dips of VDD from $vdd V" $nodesets [pwl $points] \
        [expr {$::second + $::span}] $before $::measures $::released 0 $mode]
}

run_released dip build $released {rstn_min_v %.4f restart_us %.3f}
