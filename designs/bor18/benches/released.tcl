# What the benches that start from the block's released state share (delay, dip and iq): its
# instance and checks, the untrimmed trim pins, a deck from the operating point at {vdd}, and the run
# of danis::trip::solve that prints a bench's figures.
package require danis::ladder
package require danis::nodeset
package require danis::trip
package require danis::util

set instance "XB vdd 0 trim0 trim1 trim2 trim3 rstn bor18"
set step 1e-6
set limit [expr {$::env(SIGNOFF_VDD) + 0.1}]
set guarded {xb.vref xb.vtap xb.rh xb.rdy xb.cmpo rstn}
set released [list {xb.vref 0.45 0.75} [list xb.rdy 1.6 $limit] [list xb.cmpo 1.6 $limit] [list rstn 1.6 $limit]]

# the trim pins at the untrimmed code
proc pins {} {
    return [::danis::trip::pins [dict get [::danis::ladder::read [file join $::root designs bor18 trim.tcl]] c0]]
}

# a pwl of points, a list of time and volts
proc pwl {points} {
    return "pwl([join [lmap value $points {format %.9g $value}] { }])"
}

# A deck from the operating point at {vdd} (op), or the same at reltol 1e-4 with source stepping
# (tight), with the checks read at time at
proc released_deck {title nodesets pwl stop before measures checks at mode} {
    if {$mode eq "tight"} {
        # gmin stepping settled on the xhigh_po's negative branch where source stepping did not
        set before [list "option reltol=1e-4 gminsteps=0" {*}$before]
    }
    set after [list {*}$measures {*}[::danis::trip::state $at $checks] {*}[::danis::trip::guard guard $::guarded]]
    return [::danis::trip::deck "$title at $::env(SIGNOFF_TEMP) C, from $mode" $::env(SIGNOFF_HEADER) \
        $::env(SIGNOFF_NETLIST) $::instance [pins] $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD) $pwl $stop \
        $::step $nodesets $before $after]
}

# Runs the deck that build (a command, given the nodesets and a mode) writes as name.sp in the run's
# folder, from op and then tight, and prints the figures of formats (a dict of name and format);
# exits 1 with the reasons where no run gives them
proc run_released {name build checks formats} {
    if {[catch {
        set netlist $::env(SIGNOFF_NETLIST)
        set table [::danis::nodeset::table [file join $::root designs bor18 benches nodesets.tcl]]
        set nodesets [::danis::nodeset::block [::danis::util::read_file $netlist] $table \
            $::env(SIGNOFF_CORNER) $::env(SIGNOFF_TEMP) $::env(SIGNOFF_VDD) xb.]
        set v [::danis::trip::solve [file join $::env(SIGNOFF_DIR) $name.sp] [list {*}$build $nodesets] \
            [dict keys $formats] $::guarded $checks $::limit {} {op tight}]
        dict for {figure format} $formats {
            puts [format "$figure = $format" [dict get $v $figure]]
        }
    } err]} {
        puts stderr "$name: $err"
        exit 1
    }
}
