# The headroom bench of bor18's reference (signoff/bor18.toml, bench headroom; architecture,
# section 5.1): a command that signoff runs at each corner and temperature.
#
# Circuit: the reference bor18_ref between VDD and VSS, solved at 1.8 V and ramped down to VDD = 1.55 V,
# the bottom of its regulation.
# Then all of its sized sources alone in one deck, source and bulk at 0 V, each gate at the Vgs it has
# in the reference; one DC sweep takes every drain from 0 V to the top of its own vds range
# (designs/bor18/sources.tcl) and holds it there while the others go on.
# Measures, a source at a time (danis::headroom):
#   vds_mv     its abs(Vds) in the reference
#   knee_mv    the abs(Vds) at which its current is 1 % below its value at the top of its vds range
#   margin_mv  vds_mv - knee_mv, the row headroom_margin_mv
# Exits 1 when a run fails, a figure cannot be read, or the ramp leaves the running state.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::headroom
package require danis::size

# The reference's ports, as the op deck wires them (XB vdd 0 vref rdy rh vbn vf). RH, the trim ladder's tap,
# is held at its DC value 9/21 x 1.55 V by a source: the op needs no more of the ladder, and
# SIGNOFF_NETLIST holds the reference alone.
set ports {VDD vdd VSS 0 VREF vref RDY rdy RH rh VBN vbn VF vf}
set nodesets "v(xb.vg) = 0.8 v(xb.a) = 0.6 v(xb.b) = 0.6 v(xb.nb8) = 0.55 v(vref) = 0.6\
    v(xb.t) = 0.2 v(xb.xl) = 0.8 v(vbn) = 0.5 v(xb.x) = 1.55 v(xb.su) = 0 v(xb.vh) = 0.2 v(rdy) = 1.55\
    v(rh) = 0.664 v(vf) = 0.6 v(xb.a70) = 0.46 v(xb.t2) = 0.2 v(xb.t3) = 0.15 v(xb.vs) = 0.1"

# Run a deck in ngspice; return what it printed.
proc run {deck name} {
    set t0 [clock milliseconds]
    set path [file join $::env(SIGNOFF_DIR) $name.sp]
    ::danis::util::write_atomic $path $deck
    # ngspice runs in the run's folder, where the probe deck writes its sweeps.
    if {[catch {exec sh -c {cd "$0" && ngspice -b "$1" 2>&1} $::env(SIGNOFF_DIR) $path} out]
            || [regexp -line {^Error} $out]} {
        error "ngspice failed on $path:\n$out"
    }
    puts stderr [format "headroom: %s run took %.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $out
}

if {[catch {
    set ::danis::fit::chardir [file join $root build char]
    set records [::danis::desc::read_list [file join $root designs bor18 sizes.tcl]]
    set specs [::danis::size::read_specs [file join $root designs bor18 sources.tcl]]
    set text [::danis::util::read_file [file join $root designs bor18 bor18_ref.spice]]
    set sources [::danis::headroom::sources $text bor18_ref $records]
    set device [dict create]
    foreach p $records {
        dict set device [dict get $p name] [dict get $p device]
    }
    # Every node that a source touches: a port by its net outside, an inner node as xb.NODE.
    set probes [dict create]
    foreach src $sources {
        foreach node [lrange $src 2 4] {
            if {$node in {VDD VSS}} continue
            dict set probes $node [expr {[dict exists $ports $node] ? "v([dict get $ports $node])" : "v(xb.$node)"}]
        }
    }
    set op [run [::danis::headroom::op_deck $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        "XB vdd 0 vref rdy rh vbn vf bor18_ref\nVRH rh 0 [expr {1.55 * 9 / 21.0}]" $nodesets $probes \
        {v(vref) 0.3 0.9}] op]
    if {[regexp -line {^guard_off = 1$} $op]} {
        error "the op run left the running state (VREF off 0.3 to 0.9 V) on its way down to 1.55 V"
    }
    set v [dict create VDD 1.55 VSS 0.0]
    foreach node [dict keys $probes] {
        if {![regexp -line "^v_$node = (\\S+)\$" $op -> value] || ![string is double -strict $value]} {
            error "the op run printed no voltage of $node"
        }
        dict set v $node $value
    }
    set rows {}
    set ops {}
    foreach src $sources {
        lassign $src inst cell d g sn
        set spec [lindex [lsearch -inline -index 0 $specs $cell] 1]
        if {$spec eq ""} {error "no spec of $cell in sources.tcl"}
        set sign [expr {[string match p* [dict get $device $cell]] ? -1 : 1}]
        set top [expr {$sign * [lindex [dict get $spec vds] 1]}]
        lappend rows [list $inst $cell [format %.6f [expr {[dict get $v $g] - [dict get $v $sn]}]] $top]
        lappend ops $inst $cell [expr {abs([dict get $v $d] - [dict get $v $sn])}]
    }
    # The sources alone: their netlists from make bor18 (build/bor18/spice). SIGNOFF_NETLIST holds the
    # reference, flat when extracted; for a DC sweep a cell's extracted netlist adds only capacitance
    # to these devices, which signoff's LVS holds equal to them.
    set alone [file join $::env(SIGNOFF_DIR) sources.spice]
    set text {}
    foreach cell [lsort -unique [lmap src $sources {lindex $src 1}]] {
        append text [::danis::util::read_file [file join $root build bor18 spice $cell.spice]] \n
    }
    ::danis::util::write_atomic $alone $text
    run [::danis::headroom::probe_deck $::env(SIGNOFF_HEADER) $alone $rows] probe
    set sweeps [::danis::headroom::sweeps [::danis::util::read_file [file join $::env(SIGNOFF_DIR) sweep.txt]] $rows]
    foreach {inst cell vds} $ops {
        set knee [::danis::headroom::knee [dict get $sweeps $inst]]
        puts "* $cell ($inst)"
        puts [format "vds_mv = %.3f" [expr {1000 * $vds}]]
        puts [format "knee_mv = %.3f" [expr {1000 * $knee}]]
        puts [format "margin_mv = %.3f" [expr {1000 * ($vds - $knee)}]]
    }
} err]} {
    puts stderr "headroom: $err"
    exit 1
}
