# The window bench of bor18, a command that signoff runs at each corner, temperature and sample: VREF -
# VTAP at code 0, whose tap is the highest share of VDD, on a 1 V/ms falling ramp from {vdd}, from the
# falling trip, where CMPO opens the hysteresis switch, down to RDY's fall. RSTN is unloaded.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::nodeset
package require danis::trip
package require danis::util

set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set step 1e-6
set vdd 1.8
set guarded {xb.vref xb.vtap xb.rh xb.xl_hs}
set measures {
    {meas tran t_fall when v(xb.cmpo)=v(half) fall=1}
    {meas tran t_rdy when v(xb.rdy)=v(half) fall=1}
    {meas tran fall_v find v(vdd) at=t_fall}
    {meas tran rdy_fall_v find v(vdd) at=t_rdy}
    {let window = v(xb.vref) - v(xb.vtap)}
    {meas tran window_v min window from=t_fall to=t_rdy}
}

if {[catch {
    set temp $::env(SIGNOFF_TEMP)
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set nodesets [::danis::nodeset::block [::danis::util::read_file $::env(SIGNOFF_NETLIST)] $table \
        $::env(SIGNOFF_CORNER) $temp $vdd xb.]
    lassign [::danis::trip::ramp $vdd 10e-6 {1.25}] pwl stop
    set deck [::danis::trip::deck "window: code 0 on a falling ramp at $temp C" $::env(SIGNOFF_HEADER) \
        $::env(SIGNOFF_NETLIST) $instance [::danis::trip::pins 0] $temp $vdd $pwl $stop $step $nodesets {} \
        [list {*}$measures {*}[::danis::trip::guard guard $guarded]]]
    set path [file join $::env(SIGNOFF_DIR) window.sp]
    ::danis::util::write_atomic $path $deck
    set t0 [clock milliseconds]
    if {[catch {exec sh -c {cd "$0" && ngspice -b "$1" 2>&1} $::env(SIGNOFF_DIR) $path} out]
            || [regexp -line {^Error} $out]} {
        error "ngspice failed on $path:\n$out"
    }
    ::danis::trip::guarded $out guard $guarded [expr {$vdd + 0.1}]
    puts stderr [format "window: the run took %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set v [::danis::trip::figures $out {fall_v rdy_fall_v window_v}]
    puts [format "fall_v = %.4f" [dict get $v fall_v]]
    puts [format "rdy_fall_v = %.4f" [dict get $v rdy_fall_v]]
    puts [format "window_mv = %.3f" [expr {1000 * [dict get $v window_v]}]]
} err]} {
    puts stderr "window: $err"
    exit 1
}
