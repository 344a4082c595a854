# The window bench of bor18, a command that signoff runs at each corner, temperature and sample: VF -
# VTAP at code 0, whose tap is the highest share of VDD, on a 1 V/ms falling ramp from {vdd}, from the
# falling trip, where CMPO opens the hysteresis switch, down to RDY's fall. VF is the reference as the
# comparator reads it, VREF after RDY's filter. RSTN is unloaded.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
source [file join $root designs bor18 benches top.tcl]

set measures {
    {meas tran t_fall when v(xb.cmpo)=v(half) fall=1 from=$from}
    {meas tran t_rdy when v(xb.rdy)=v(half) fall=1 from=$from}
    {meas tran fall_v find v(vdd) at=t_fall}
    {meas tran rdy_fall_v find v(vdd) at=t_rdy}
    {let window = v(xb.vf) - v(xb.vtap)}
    {meas tran window_least min window from=$&t_fall to=$&t_rdy}
    {echo "window_v = $&window_least"}
}

if {[catch {
    set temp $::env(SIGNOFF_TEMP)
    set netlist $::env(SIGNOFF_NETLIST)
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set build [list top_deck "window: code 0 on a falling ramp at $temp C" $netlist \
        [nodesets $netlist $table $temp] $temp [::danis::trip::pins 0] {1.33} {{stop when time > $from when v(xb.rdy) < 0.5}} $measures]
    set v [solve_top window $build {fall_v rdy_fall_v window_v}]
    puts [format "fall_v = %.4f" [dict get $v fall_v]]
    puts [format "rdy_fall_v = %.4f" [dict get $v rdy_fall_v]]
    puts [format "window_mv = %.3f" [expr {1000 * [dict get $v window_v]}]]
} err]} {
    puts stderr "window: $err"
    exit 1
}
