# The supply current bench of bor18, a command that signoff runs at each corner and temperature: the
# extracted block at VDD = {vdd} from its operating point, reset released, RSTN unloaded, the
# untrimmed code; iq_ua is the mean supply current over the last 10 us of 20.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::ladder
package require danis::nodeset
package require danis::trip
package require danis::util

set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set stop 20e-6
set step 1e-6
set limit [expr {$::env(SIGNOFF_VDD) + 0.1}]
set guarded {xb.vref xb.vtap xb.rh xb.rdy xb.cmpo rstn}
set checks [list {xb.vref 0.45 0.75} [list xb.rdy 1.6 $limit] [list xb.cmpo 1.6 $limit] [list rstn 1.6 $limit]]
set measures {
    {meas tran supply avg i(vdd) from=10e-6 to=20e-6}
    {let iq = -supply * 1e6}
    {echo "iq_ua = $&iq"}
}

# the trim pins at the untrimmed code
proc pins {} {
    return [::danis::trip::pins [dict get [::danis::ladder::read [file join $::root designs bor18 trim.tcl]] c0]]
}

# a deck from the operating point (op), or the same at reltol 1e-4 with source stepping (tight)
proc build {netlist nodesets temp mode} {
    set vdd $::env(SIGNOFF_VDD)
    # gmin stepping settled on the xhigh_po's negative branch where source stepping did not
    set before [expr {$mode eq "tight" ? {{option reltol=1e-4 gminsteps=0}} : {}}]
    set after [list {*}$::measures {*}[::danis::trip::state $::stop $::checks] \
        {*}[::danis::trip::guard guard $::guarded]]
    return [::danis::trip::deck "iq: bor18 at $vdd V, $temp C, from $mode" $::env(SIGNOFF_HEADER) $netlist \
        $::instance [pins] $temp $vdd "" $::stop $::step $nodesets $before $after]
}

if {[catch {
    set temp $::env(SIGNOFF_TEMP)
    set netlist $::env(SIGNOFF_NETLIST)
    set table [::danis::nodeset::table [file join $root designs bor18 benches nodesets.tcl]]
    set nodesets [::danis::nodeset::block [::danis::util::read_file $netlist] $table $::env(SIGNOFF_CORNER) \
        $temp $::env(SIGNOFF_VDD) xb.]
    set v [::danis::trip::solve [file join $::env(SIGNOFF_DIR) iq.sp] [list build $netlist $nodesets $temp] \
        iq_ua $guarded $checks $limit {} {op tight}]
    puts [format "iq_ua = %.4f" [dict get $v iq_ua]]
} err]} {
    puts stderr "iq: $err"
    exit 1
}
