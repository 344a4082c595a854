# The release delay bench of bor18, a command that signoff runs at each corner, temperature and
# sample: the extracted block from its operating point at {vdd}, VDD down to 1.50 V in 1 us and held
# there under the trip (RSTN low, CMPO low, the timer discharged), then up to {vdd} in 1 us; delay_us
# is the time from the step's start to RSTN rising through VDD/2. RSTN is unloaded.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::nodeset
package require danis::trip
package require danis::util

set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set low 1.5
set edge 1e-6
# the operating point at 1.50 V itself found RDY low at sf, -40 C and fs, 125 C
set fall 10e-6
set start 40e-6
# the run ends once RSTN is at 90 % of VDD, or at the latest 300 us after the step, past the row's 200 us
set span 300e-6
set step 1e-6
set limit [expr {$::env(SIGNOFF_VDD) + 0.1}]
set guarded {xb.vref xb.vtap xb.rh xb.rdy xb.cmpo rstn}
# the held state: the comparator and RSTN low, the timer discharged. RDY is not held to be high:
# 1.50 V lies under the reference's regulation, and RDY fell there at ss, 125 C on one netlist.
set checks {{xb.cmpo -0.1 0.3} {rstn -0.1 0.3} {xb.xo_vcap -0.1 0.1}}
set measures [list "meas tran t_rise when v(rstn)=v(half) rise=1 from=$start" \
    "let delay = (t_rise - $start) * 1e6" {echo "delay_us = $&delay"}]

# the trim pins at the untrimmed code
proc pins {} {
    return [::danis::trip::pins [dict get [::danis::ladder::read [file join $::root designs bor18 trim.tcl]] c0]]
}

# a deck from the operating point at {vdd} (op), or the same at reltol 1e-4 with source stepping (tight)
proc build {netlist nodesets temp mode} {
    set vdd $::env(SIGNOFF_VDD)
    set points [list 0 $vdd $::fall $vdd [expr {$::fall + $::edge}] $::low $::start $::low \
        [expr {$::start + $::edge}] $vdd]
    set pwl "pwl([join [lmap value $points {format %.9g $value}] { }])"
    set before [list "stop when time > $::start when v(rstn) > [format %.4g [expr {0.9 * $vdd}]]"]
    if {$mode eq "tight"} {
        # gmin stepping settled on the xhigh_po's negative branch where source stepping did not
        set before [list "option reltol=1e-4 gminsteps=0" {*}$before]
    }
    set after [list {*}$::measures {*}[::danis::trip::state $::start $::checks] \
        {*}[::danis::trip::guard guard $::guarded]]
    return [::danis::trip::deck "delay: VDD from $::low V to $vdd V at $temp C, from $mode" \
        $::env(SIGNOFF_HEADER) $netlist $::instance [pins] $temp $vdd $pwl [expr {$::start + $::span}] \
        $::step $nodesets $before $after]
}

if {[catch {
    set temp $::env(SIGNOFF_TEMP)
    set netlist $::env(SIGNOFF_NETLIST)
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set nodesets [::danis::nodeset::block [::danis::util::read_file $netlist] $table $::env(SIGNOFF_CORNER) \
        $temp $::env(SIGNOFF_VDD) xb.]
    set v [::danis::trip::solve [file join $::env(SIGNOFF_DIR) delay.sp] [list build $netlist $nodesets $temp] \
        delay_us $guarded $checks $limit {} {op tight}]
    puts [format "delay_us = %.3f" [dict get $v delay_us]]
} err]} {
    puts stderr "delay: $err"
    exit 1
}
