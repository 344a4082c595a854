# The trim bench of bor18, a command that signoff runs at each corner, temperature and sample: the
# product's trim at 27 C, then the trimmed falling and rising trip points at the run's temperature.
# With the argument card, every res_xhigh_po segment's length is scaled by the card's body coefficient
# at each temperature (trimcard, the row trip_error_card_tc_mv).
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::trim
source [file join $root designs bor18 benches top.tcl]

set card [expr {[lindex $argv 0] eq "card"}]
set fall {{meas tran fall_v find v(vdd) when v(rstn)=v(half) fall=1 from=$from}}
set rise {{meas tran rise_v find v(vdd) when v(xb.cmpo)=v(half) rise=1 from=$from}}
# the trimmed run ends once CMPO has risen on the way back up
set after_rise {{stop when time > $turn when v(xb.cmpo) > 1.2}}

# the netlist, its xhigh_po bodies scaled to temp where the card is asked for
proc netlist {temp} {
    if {!$::card} {
        return $::env(SIGNOFF_NETLIST)
    }
    set path [file join $::env(SIGNOFF_DIR) card_$temp.spice]
    ::danis::util::write_atomic $path [::danis::trip::card_netlist \
        [::danis::util::read_file $::env(SIGNOFF_NETLIST)] $temp]
    return $path
}

proc run {name title temp code levels ending measures names} {
    set netlist [netlist $temp]
    set build [list top_deck $title $netlist [nodesets $netlist $::table $temp] $temp \
        [::danis::trip::pins $code] $levels $ending $measures]
    return [solve_top $name $build $names]
}

# One run at 27 C on the untrimmed code's falling ramp, the product's code from its trip, then a
# run at the run's temperature with that code, falling and rising.
proc trim {ladder temp} {
    set c0 [dict get $ladder c0]
    set v [run untrimmed "trim: code $c0 on a falling ramp at 27 C" 27 $c0 {1.48} $::after_fall \
        [string map {fall_v untrimmed_v} $::fall] untrimmed_v]
    set untrimmed [dict get $v untrimmed_v]
    set code [::danis::trim::code $ladder [expr {1000 * $untrimmed}]]
    set v [run trimmed "trim: code $code on a falling and a rising ramp at $temp C" $temp $code {1.50 1.75} $::after_rise \
        [list {*}$::fall {*}$::rise] {fall_v rise_v}]
    return [dict merge [dict create untrimmed_v $untrimmed code $code] $v]
}

if {[catch {
    set ladder [::danis::ladder::read [file join $root designs bor18 trim.tcl]]
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set v [trim $ladder $::env(SIGNOFF_TEMP)]
    dict with v {}
    puts [format "untrimmed_mv = %.3f" [expr {1000 * $untrimmed_v}]]
    puts "code = $code"
    puts [format "error_mv = %.3f" [expr {1000 * $fall_v - 1600}]]
    puts [format "hysteresis_mv = %.3f" [expr {1000 * ($rise_v - $fall_v)}]]
} err]} {
    puts stderr "trim: $err"
    exit 1
}
