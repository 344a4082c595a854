# danis::headroom -- the headroom margins of a block's sized sources (architecture, section 5.1).
#
# For every sized source of a block, at VDD = 1.55 V: its abs(Vds) in the block's operating point,
# minus its knee, the abs(Vds) at which its current is 1 % below its value at the top of its own vds
# range, with its gate at the block's abs(Vgs). Two ngspice runs a point:
#   op     the block at its operating point, solved at 1.8 V and ramped down to 1.55 V; prints the
#          voltage of every node that a source touches
#   probe  every source's cell alone, source and bulk at 0 V, gate at the op's Vgs; one DC sweep
#          moves all their drains together from 0 V, each held at the top of its own vds range
#          once there, and writes every drain's voltage and current to one file
# and the margin is the op's abs(Vds) minus the knee found in the sweep.

package require danis::desc
package require danis::util
package require danis::spice

namespace eval ::danis::headroom {
    namespace export sources knee op_deck probe_deck sweeps
    # The sweep's step, V, and the current's drop that marks the knee.
    variable step 0.02
    variable drop 0.01
    # The op deck's ramp from 1.8 V down to 1.55 V and its hold there, us: 1 mV/us against the
    # reference loop's 12 to 16 us, and the hold six of those.
    variable ramp_us 250
    variable hold_us 100
}

# The sized sources of a hand-written subcircuit: every instance line whose cell a size record names,
# as a list of {inst cell D G S}. The subcircuit's text, its name, and the record's descriptions.
proc ::danis::headroom::sources {text subckt records} {
    set names [lmap p $records {dict get $p name}]
    set inside 0
    set out {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase ".subckt" [lindex $words 0]] && [lindex $words 1] eq $subckt} {
            set inside 1
        } elseif {[string match -nocase ".ends*" [lindex $words 0]]} {
            set inside 0
        } elseif {$inside && [string match -nocase x* [lindex $words 0]] && [lindex $words end] in $names} {
            if {[llength $words] != 6} {
                error "danis: $line: a source's instance has the ports D G S B and its cell"
            }
            lassign $words inst d g s b cell
            lappend out [list $inst $cell $d $g $s]
        }
    }
    if {[llength $out] == 0} {
        error "danis: the subcircuit $subckt instances no sized source"
    }
    return $out
}

# The knee of a sweep: points {vds id ...} in abs values, in any order; the abs(Vds) at which the
# current falls to (1 - drop) of its value at the largest vds, going down from there, interpolated
# between points. An error where the current never falls that far, or on too few points.
proc ::danis::headroom::knee {points} {
    variable drop
    if {[llength $points] < 4 || [llength $points] % 2} {
        error "danis: a sweep needs at least two points of vds and id"
    }
    set pairs {}
    foreach {v i} $points {
        if {![string is double -strict $v] || ![string is double -strict $i]} {
            error "danis: a sweep point \"$v $i\" is not two numbers"
        }
        lappend pairs [list [expr {abs($v)}] [expr {abs($i)}]]
    }
    set pairs [lsort -real -decreasing -index 0 $pairs]
    set top [lindex $pairs 0 1]
    set want [expr {(1.0 - $drop) * $top}]
    set prev [lindex $pairs 0]
    foreach pt [lrange $pairs 1 end] {
        lassign $pt v i
        if {$i < $want} {
            lassign $prev v1 i1
            return [expr {$v + ($want - $i) * ($v1 - $v) / ($i1 - $i)}]
        }
        set prev $pt
    }
    error "danis: the current stays within [expr {100 * $drop}] % of its top value down to [lindex $prev 0] V"
}

# The op deck of a block: the header and netlist files included, the block instanced as given, VDD
# at 1.8 V, nodesets, and each probe printed as v_LABEL (probes: a dict of label -> vector) at 1.55 V.
# The block is solved at 1.8 V and taken down to 1.55 V by a slow transient ramp, then held there.
# An op at 1.55 V starts afresh through gmin stepping (noopiter) and found the reference's
# high-current state at sf, 27 C; a DC sweep from 1.8 V, under signoff's ngbehavior=hsa, failed its
# steps and fell back to gmin stepping at each, which found the xhigh_po bodies' negative branch
# (extracted, tt, 27 C and 125 C, 2026-12-26). A guard {vector low high} solves at 1.8 V once more,
# with the nodes shunted harder, where the first solution puts vector off that range, and prints
# guard_off = 1 where the ramp ends off it.
proc ::danis::headroom::op_deck {header netlist instance nodesets probes {guard {}}} {
    variable ramp_us
    variable hold_us
    set stop [expr {$ramp_us + $hold_us}]
    set lines [list "* headroom: the block at VDD = 1.55 V" ".include $header" ".include $netlist" \
        $instance "VDD vdd 0 PWL(0 1.8 ${ramp_us}u 1.55)"]
    if {$nodesets ne ""} {
        lappend lines ".nodeset $nodesets"
    }
    lappend lines ".control" "set num_threads = 1" "option noopiter rshunt=1e14 method=gear" "op"
    if {$guard ne ""} {
        lassign $guard guarded low high
        lappend lines "if $guarded < $low or $guarded > $high" "  option rshunt=1e12" "  reset" "  op" "end"
    }
    lappend lines "tran [expr {$stop / 100.0}]u ${stop}u"
    dict for {label vector} $probes {
        lappend lines "meas tran p_$label find $vector at=${stop}u" "echo \"v_$label = \$&p_$label\""
    }
    if {$guard ne ""} {
        lappend lines "meas tran guard find $guarded at=${stop}u" "if guard < $low or guard > $high" \
            "  echo \"guard_off = 1\"" "end"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The probe deck: each source {name cell vgs top} with source and bulk at 0 V and its gate at vgs
# (signed). One sweep of VSWEEP from 0 to the largest abs(top), in steps of the sweep's step, drives
# every drain: abs(Vds) follows VSWEEP up to the last step at or below the source's own abs(top) and
# stays there, so each source sees the points that a sweep of its own would give it. Written to
# sweep.txt: VSWEEP, then each source's drain voltage and current, in the order of rows.
proc ::danis::headroom::probe_deck {header netlist rows} {
    variable step
    set lines [list "* headroom: each sized source alone at its operating gate voltage" ".include $header" \
        ".include $netlist" "VSWEEP sweep 0 0"]
    set stop 0.0
    set vectors {}
    foreach row $rows {
        lassign $row name cell vgs top
        set last [expr {$step * floor(abs($top) / $step + 1e-6)}]
        set sign [expr {$top < 0 ? "-" : ""}]
        lappend lines "VG_$name g_$name 0 $vgs" "B_$name e_$name 0 v = ${sign}min(v(sweep), $last)" \
            "VD_$name e_$name d_$name 0" "X_$name d_$name g_$name 0 0 $cell"
        lappend vectors v(d_$name) i(VD_$name)
        set stop [expr {max($stop, abs($top))}]
    }
    lappend lines ".control" "set num_threads = 1" "set wr_singlescale" "set wr_vecnames" \
        "dc VSWEEP 0 $stop $step" "wrdata sweep.txt $vectors" ".endc" ".end"
    return [join $lines \n]\n
}

# The sweep file of the probe deck, for the rows that made it: a dict of name -> {vds id ...}, each
# source's points up to the top of its own range. An error where a column or a number is missing.
proc ::danis::headroom::sweeps {text rows} {
    variable step
    set lines [split [string trim $text] \n]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set want [expr {1 + 2 * [llength $rows]}]
    if {[llength $names] != $want} {
        error "danis: the sweep file has [llength $names] columns, not $want"
    }
    set points [dict create]
    foreach row $rows {
        dict set points [lindex $row 0] {}
    }
    set count 0
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $want} {
            error "danis: a line of the sweep file has [llength $values] values, not $want: \"$line\""
        }
        foreach value $values {
            if {![string is double -strict $value]} {
                error "danis: \"$value\" in the sweep file is not a number"
            }
        }
        set sweep [lindex $values 0]
        set column 1
        foreach row $rows {
            lassign $row name cell vgs top
            if {abs($sweep) <= abs($top) + 1e-6 * $step} {
                dict lappend points $name {*}[lrange $values $column [expr {$column + 1}]]
            }
            incr column 2
        }
        incr count
    }
    if {$count < 2} {
        error "danis: the sweep file holds $count points"
    }
    return $points
}

package provide danis::headroom 0.1
