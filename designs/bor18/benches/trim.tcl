# The trim bench of bor18, a command that signoff runs at each corner, temperature and sample: the
# product's trim at 27 C, then the trimmed falling and rising trip points at the run's temperature.
# With the argument card, every res_xhigh_po segment's length is scaled by the card's body coefficient
# at each temperature (trimcard, the row trip_error_card_tc_mv).
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::trim
package require danis::trip
package require danis::util

set card [expr {[lindex $argv 0] eq "card"}]
set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set step 0.5e-6
set fall {meas tran fall_v find v(vdd) when v(rstn)=v(half) fall=1}
set rise {meas tran rise_v find v(vdd) when v(xb.cmpo)=v(half) rise=1}
set report {{echo "fall_v = $&fall_v"} {echo "rise_v = $&rise_v"}}

# the running state at the top of the ramp
set nodesets "v(xb.xr_vg) = 0.8 v(xb.xr_a) = 0.6 v(xb.xr_b) = 0.6 v(xb.xr_nb8) = 0.55 v(xb.vref) = 0.6\
    v(xb.xr_t) = 0.2 v(xb.xr_xl) = 0.8 v(xb.vbn) = 0.5 v(xb.xr_x) = 1.72 v(xb.xr_su) = 0 v(xb.xr_vh) = 0.2\
    v(xb.rdy) = 1.72 v(xb.rh) = 0.737 v(xb.xr_vf) = 0.6 v(xb.xr_a70) = 0.46 v(xb.xr_t2) = 0.2\
    v(xb.xr_t3) = 0.15 v(xb.xr_vs) = 0.1 v(xb.cmpo) = 1.72 v(rstn) = 1.72"

proc run {deck name} {
    set t0 [clock milliseconds]
    set path [file join $::env(SIGNOFF_DIR) $name.sp]
    file delete [file join $::env(SIGNOFF_DIR) code.cir]
    ::danis::util::write_atomic $path $deck
    if {[catch {exec sh -c {cd "$0" && ngspice -b "$1" 2>&1} $::env(SIGNOFF_DIR) $path} out]
            || [regexp -line {^Error} $out]} {
        error "ngspice failed on $path:\n$out"
    }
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

# One run: the falling ramp at 27 C on the untrimmed code, the product's code from its trip, then a
# falling and a rising ramp at the run's temperature.
proc trim_once {ladder temp} {
    set c0 [dict get $ladder c0]
    lassign [::danis::trip::ramp 1.72 10e-6 {1.48}] pwl first
    lassign [::danis::trip::ramp 1.72 10e-6 {1.48 1.72}] pwl stop
    set coder [list [info nameofexecutable] [file join $::root designs bor18 benches trim_code.tcl]]
    set after [list {meas tran untrimmed_v find v(vdd) when v(rstn)=v(half) fall=1} \
        {echo "untrimmed_v = $&untrimmed_v"} {*}[::danis::trip::retrim $coder untrimmed_v $temp] \
        "tran $::step $stop 0 $::step" $::fall $::rise {*}$::report]
    set out [run [::danis::trip::deck "trim: code $c0 at 27 C, then the product's code at $temp C" \
        $::env(SIGNOFF_HEADER) [netlist 27] $::instance $c0 $temp 1.72 $pwl $first $::step \
        $::nodesets {{option temp = 27}} $after] trim]
    return [::danis::trip::figures $out {untrimmed_v code fall_v rise_v}]
}

# The card's run: its netlist differs between 27 C and the run's temperature, so two runs.
proc trim_card {ladder temp} {
    set c0 [dict get $ladder c0]
    lassign [::danis::trip::ramp 1.72 10e-6 {1.48}] pwl stop
    set out [run [::danis::trip::deck "trim: code $c0 on a falling ramp at 27 C" $::env(SIGNOFF_HEADER) \
        [netlist 27] $::instance $c0 27 1.72 $pwl $stop $::step $::nodesets {} \
        [list [string map {fall_v untrimmed_v} $::fall] {echo "untrimmed_v = $&untrimmed_v"}]] untrimmed]
    set untrimmed [dict get [::danis::trip::figures $out untrimmed_v] untrimmed_v]
    set code [::danis::trim::code $ladder [expr {1000 * $untrimmed}]]
    lassign [::danis::trip::ramp 1.72 10e-6 {1.48 1.72}] pwl stop
    set out [run [::danis::trip::deck "trim: code $code on a falling and a rising ramp at $temp C" \
        $::env(SIGNOFF_HEADER) [netlist $temp] $::instance $code $temp 1.72 $pwl $stop $::step \
        $::nodesets {} [list $::fall $::rise {*}$::report]] trimmed]
    return [dict merge [dict create untrimmed_v $untrimmed code $code] \
        [::danis::trip::figures $out {fall_v rise_v}]]
}

if {[catch {
    set ladder [::danis::ladder::read [file join $root designs bor18 trim.tcl]]
    set temp $::env(SIGNOFF_TEMP)
    set v [expr {$card ? [trim_card $ladder $temp] : [trim_once $ladder $temp]}]
    dict with v {}
    puts [format "untrimmed_mv = %.3f" [expr {1000 * $untrimmed_v}]]
    puts "code = $code"
    puts [format "error_mv = %.3f" [expr {1000 * $fall_v - 1600}]]
    puts [format "hysteresis_mv = %.3f" [expr {1000 * ($rise_v - $fall_v)}]]
} err]} {
    puts stderr "trim: $err"
    exit 1
}
