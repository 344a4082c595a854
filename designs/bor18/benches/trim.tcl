# The trim bench of bor18, a command that signoff runs at each corner, temperature and sample: the
# product's trim at 27 C, then the trimmed falling and rising trip points at the run's temperature.
# With the argument card, every res_xhigh_po segment's length is scaled by the card's body coefficient
# at each temperature (trimcard, the row trip_error_card_tc_mv).
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::nodeset
package require danis::trim
package require danis::trip
package require danis::util

set card [expr {[lindex $argv 0] eq "card"}]
set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set step 1e-6
set vdd 1.8
set fall {meas tran fall_v find v(vdd) when v(rstn)=v(half) fall=1}
set rise {meas tran rise_v find v(vdd) when v(xb.cmpo)=v(half) rise=1}
# nodes that stay within the supply in any state of the block
set guarded {xb.vref xb.vtap xb.rh xb.xl_hs}

proc run {deck name} {
    set t0 [clock milliseconds]
    set path [file join $::env(SIGNOFF_DIR) $name.sp]
    ::danis::util::write_atomic $path $deck
    if {[catch {exec sh -c {cd "$0" && ngspice -b "$1" 2>&1} $::env(SIGNOFF_DIR) $path} out]
            || [regexp -line {^Error} $out]} {
        error "ngspice failed on $path:\n$out"
    }
    ::danis::trip::guarded $out guard $::guarded [expr {$::vdd + 0.1}]
    puts stderr [format "trim: %s run took %.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $out
}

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

proc nodesets {temp} {
    return [::danis::nodeset::block [::danis::util::read_file [netlist $temp]] $::table \
        $::env(SIGNOFF_CORNER) $temp $::vdd xb.]
}

# One run at 27 C on the untrimmed code's falling ramp, the product's code from its trip, then a
# run at the run's temperature with that code, falling and rising.
proc trim {ladder temp} {
    set c0 [dict get $ladder c0]
    lassign [::danis::trip::ramp $::vdd 10e-6 {1.48}] pwl stop
    set out [run [::danis::trip::deck "trim: code $c0 on a falling ramp at 27 C" $::env(SIGNOFF_HEADER) \
        [netlist 27] $::instance [::danis::trip::pins $c0] 27 $::vdd $pwl $stop $::step [nodesets 27] {} \
        [list [string map {fall_v untrimmed_v} $::fall] {*}[::danis::trip::guard guard $::guarded]]] \
        untrimmed]
    set untrimmed [dict get [::danis::trip::figures $out untrimmed_v] untrimmed_v]
    set code [::danis::trim::code $ladder [expr {1000 * $untrimmed}]]
    lassign [::danis::trip::ramp $::vdd 10e-6 {1.50 1.75}] pwl stop
    set out [run [::danis::trip::deck "trim: code $code on a falling and a rising ramp at $temp C" \
        $::env(SIGNOFF_HEADER) [netlist $temp] $::instance [::danis::trip::pins $code] $temp $::vdd $pwl $stop $::step \
        [nodesets $temp] {} [list $::fall $::rise {*}[::danis::trip::guard guard $::guarded]]] trimmed]
    return [dict merge [dict create untrimmed_v $untrimmed code $code] \
        [::danis::trip::figures $out {fall_v rise_v}]]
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
