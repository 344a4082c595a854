# danis::headroom -- the headroom margins of a block's sized sources (architecture, section 5.1).
#
# For every sized source of a block, at VDD = 1.55 V: its abs(Vds) in the block's operating point,
# minus its knee, the abs(Vds) at which its current is 1 % below its value at the top of its own vds
# range, with its gate at the block's abs(Vgs). Two ngspice runs a point:
#   op     the block at its operating point; prints the voltage of every node that a source touches
#   probe  each source's cell alone, source and bulk at 0 V, gate at the op's Vgs, its drain swept
#          from 0 to the top of its vds range; writes each sweep to a file of its own
# and the margin is the op's abs(Vds) minus the knee found in the sweep.

package require danis::desc
package require danis::util
package require danis::spice

namespace eval ::danis::headroom {
    namespace export sources knee margin
    # The sweep's step, V, and the current's drop that marks the knee.
    variable step 0.02
    variable drop 0.01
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
# at 1.55 V, nodesets, and each probe printed as v_LABEL (probes: a dict of label -> vector).
proc ::danis::headroom::op_deck {header netlist instance nodesets probes} {
    set lines [list "* headroom: the block at VDD = 1.55 V" ".include $header" ".include $netlist" \
        $instance "VDD vdd 0 1.55"]
    if {$nodesets ne ""} {
        lappend lines ".nodeset $nodesets"
    }
    lappend lines ".control" "set num_threads = 1" "option noopiter" "op"
    dict for {label vector} $probes {
        lappend lines "echo \"v_$label = \$&$vector\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# The probe deck: each source {name cell vgs top} with source and bulk at 0 V, its gate at vgs (signed)
# and its drain swept from 0 to top (signed), written to sweep_NAME.txt as vds, id.
proc ::danis::headroom::probe_deck {header netlist rows} {
    variable step
    set lines [list "* headroom: each sized source alone at its operating gate voltage" ".include $header" \
        ".include $netlist"]
    set control {}
    foreach row $rows {
        lassign $row name cell vgs top
        lappend lines "VG_$name g_$name 0 $vgs" "VD_$name d_$name 0 0" "X_$name d_$name g_$name 0 0 $cell"
        set s [expr {$top < 0 ? -1 : 1}]
        lappend control "dc VD_$name 0 $top [expr {$s * $step}]" \
            "wrdata sweep_$name.txt abs(i(VD_$name))"
    }
    lappend lines ".control" "set num_threads = 1" "set wr_singlescale" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

package provide danis::headroom 0.1
