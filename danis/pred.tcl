# danis::pred -- the pred bench of a cell library: predicted against extracted current and output
# resistance of every cell at its reference bias.
#
# The deck (written by deck) holds every cell of the list at abs(Vgs) = 0.9 V and prints abs(Id) at
# abs(Vds) = 0.9 V and 1.8 V; signoff runs it on the extracted cells at each corner. The post script
# (post) reads those currents from the run's log and prints, a cell at a time,
#   current_err_pct = 100 x abs(extracted - predicted) / predicted    (Id at 0.9 V)
#   rout_err_pct    = 100 x abs(extracted - predicted) / predicted    (Rout over 0.9 to 1.8 V)
# with the predictions of danis::fit at the run's process and temperature.

package require danis::desc
package require danis::fit
package require danis::spice
package require danis::util

namespace eval ::danis::pred {
    namespace export deck post
    variable vgs 0.9
    variable vlo 0.9
    variable vhi 1.8
}

proc ::danis::pred::deck {cells} {
    variable vgs
    variable vlo
    variable vhi
    set lines {
        "* pred bench of a DANIS cell library: every cell at its reference bias"
        "*"
        "* Circuit: each cell with S and B at 0 V, G on GN (nfet) or GP (pfet), D on DN or DP through its"
        "*   own 0 V ammeter. A pfet cell is driven with negative voltages, as in the characterisation,"
        "*   so that both kinds sit at the same abs(Vgs) and abs(Vds)."
        "* Stimulus: abs(Vgs) = 0.9 V; abs(Vds) = 0.9 V, then 1.8 V."
        "* Measures: i09_CELL and i18_CELL = abs(Id) at each; the post script (danis::pred::post) turns"
        "*   them into current_err_pct and rout_err_pct against the tool's predictions."
        "* Written by danis::pred from the cell list; rebuilt, not edited."
    }
    lappend lines "VGN gn 0 $vgs" "VDN dn 0 $vlo" "VGP gp 0 -$vgs" "VDP dp 0 -$vlo"
    set low {}
    set high {}
    foreach p $cells {
        set name [::danis::desc::cellname $p]
        set k [expr {[string match p* [dict get $p device]] ? "p" : "n"}]
        lappend lines "VM_$name d$k d_$name 0" "X_$name d_$name g$k 0 0 $name"
        lappend low "let i = abs(i(vm_$name))" "echo \"i09_$name = \$&i\""
        lappend high "let i = abs(i(vm_$name))" "echo \"i18_$name = \$&i\""
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$low \
        "alter VDN dc = $vhi" "alter VDP dc = -$vhi" "op" {*}$high ".endc" ".end"
    return [join $lines \n]\n
}

# Read the run's currents from the log and print the errors; an error for any missing current.
proc ::danis::pred::post {cells log process temp} {
    variable vgs
    variable vlo
    variable vhi
    set names {}
    foreach p $cells {
        set name [::danis::desc::cellname $p]
        lappend names i09_$name i18_$name
    }
    set measured [::danis::spice::parse [::danis::util::read_file $log] $log $names]
    set out {}
    foreach p $cells {
        set name [::danis::desc::cellname $p]
        set i09 [dict get $measured i09_$name]
        set i18 [dict get $measured i18_$name]
        if {$i18 <= $i09} {
            error "danis: $name: the extracted current does not rise from $vlo to $vhi V"
        }
        set ipred [::danis::fit::id $p $process $temp $vgs $vlo]
        set rpred [::danis::fit::rout $p $process $temp $vgs $vlo $vhi]
        set rext [expr {($vhi - $vlo) / ($i18 - $i09)}]
        lappend out [list $name [expr {100.0 * abs($i09 - $ipred) / $ipred}] \
            [expr {100.0 * abs($rext - $rpred) / $rpred}]]
    }
    return $out
}

# ---------------------------------------------------------------------------------------------
# The pred bench of a block's sized sources (issue 11): every source driven as the block drives it.
#   a source   its gate at the sized gate bias: abs(Vgs) at which the tables give its current at tt,
#              27 C with its gate on its drain (danis::size::gate), held at every corner
#   a mirror   its gate on the diode of its reference's stack, fed with the reference's current
# Each output is held at the low and the high end of its own vds range. The post script compares the
# extracted current at the low end, and the output resistance over the range, with danis::size's
# predictions at the run's process and temperature.

# The sized sources of a resolved spec list (danis::size::read_specs) with their descriptions from a
# size record (danis::desc::read_list): a list of {name spec params refparams}. A source without a
# record line, or a record line without a source, is an error.
proc ::danis::pred::sized {specs records} {
    set byname [dict create]
    foreach p $records {
        dict set byname [dict get $p name] [dict remove $p name]
    }
    set out {}
    set unused $byname
    foreach pair $specs {
        lassign $pair name spec
        if {![dict exists $byname $name]} {
            error "danis: source $name has no line in the size record"
        }
        set ref [dict get $spec ref]
        if {![dict exists $byname $ref]} {
            error "danis: source $name's reference $ref has no line in the size record"
        }
        lappend out [list $name $spec [dict get $byname $name] [dict get $byname $ref]]
        dict unset unused $name
    }
    if {[dict size $unused] > 0} {
        error "danis: the size record names [join [dict keys $unused] {, }], which no spec lists"
    }
    return $out
}

# The sized gate bias of a source: abs(Vgs) of its own stack as a diode at its current, tt, 27 C.
proc ::danis::pred::sized_gate {spec params} {
    package require danis::size
    return [::danis::size::gate $params {tt 27} [dict get $spec current]]
}

proc ::danis::pred::sized_deck {specs records} {
    set lines {
        "* pred bench of a block's sized sources: each driven as the block drives it"
        "*"
        "* Circuit: every cell with S and B at 0 V; a pfet cell is driven with negative voltages, as in the"
        "*   characterisation. A source (kind source) has its gate at its sized gate bias; each mirror has"
        "*   its gate on a diode of its reference's stack (one diode a reference, XDIODE_REF), fed with the"
        "*   reference's current. Each output D is held by its own source VO_NAME through a 0 V ammeter."
        "* Stimulus: every output at the low end of its own vds range, then at the high end."
        "* Measures: ilo_NAME and ihi_NAME = abs(Id) at each; the post script (danis::pred::sized_post)"
        "*   turns them into current_err_pct and rout_err_pct against danis::size's predictions."
        "* Written by danis::pred from the spec list and the size record; rebuilt, not edited."
    }
    set low {}
    set high {}
    set to_high {}
    set diodes {}
    foreach row [sized $specs $records] {
        lassign $row name spec params refparams
        set s [expr {[string match p* [dict get $params device]] ? -1 : 1}]
        lassign [dict get $spec vds] lo hi
        set ref [dict get $spec ref]
        if {[dict get $spec kind] eq "source"} {
            set gate g_$name
            lappend lines "VG_$name $gate 0 [format %.6f [expr {$s * [sized_gate $spec $params]}]]"
        } else {
            set gate gd_$ref
            if {$ref ni $diodes} {
                lappend diodes $ref
                set i [format %.6e [dict get [lindex [lsearch -inline -index 0 $specs $ref] 1] current]]
                lappend lines [expr {$s > 0 ? "IDIODE_$ref 0 $gate $i" : "IDIODE_$ref $gate 0 $i"}] \
                    "XDIODE_$ref $gate $gate 0 0 $ref"
            }
        }
        lappend lines "VO_$name o_$name 0 [expr {$s * $lo}]" "VM_$name o_$name d_$name 0" \
            "X_$name d_$name $gate 0 0 $name"
        lappend low "let i = abs(i(vm_$name))" "echo \"ilo_$name = \$&i\""
        lappend high "let i = abs(i(vm_$name))" "echo \"ihi_$name = \$&i\""
        lappend to_high "alter VO_$name dc = [expr {$s * $hi}]"
    }
    lappend lines ".control" "set num_threads=1" "op" {*}$low {*}$to_high "op" {*}$high ".endc" ".end"
    return [join $lines \n]\n
}

# Read the run's currents from the log; return {name current_err_pct rout_err_pct} a source, against
# danis::size's predictions at process and temp. An error for any missing current.
proc ::danis::pred::sized_post {specs records log process temp} {
    package require danis::size
    set rows [sized $specs $records]
    set names {}
    foreach row $rows {
        lappend names ilo_[lindex $row 0] ihi_[lindex $row 0]
    }
    set measured [::danis::spice::parse [::danis::util::read_file $log] $log $names]
    set out {}
    foreach row $rows {
        lassign $row name spec params refparams
        lassign [dict get $spec vds] lo hi
        set ilo [dict get $measured ilo_$name]
        set ihi [dict get $measured ihi_$name]
        if {$ihi <= $ilo} {
            error "danis: $name: the extracted current does not rise from $lo to $hi V"
        }
        if {[dict get $spec kind] eq "source"} {
            set vgs [sized_gate $spec $params]
        } else {
            set refspec [lindex [lsearch -inline -index 0 $specs [dict get $spec ref]] 1]
            set vgs [::danis::size::gate $refparams [list $process $temp] [dict get $refspec current]]
        }
        set pred [::danis::size::predict $params $spec $process $temp $vgs]
        set rext [expr {($hi - $lo) / ($ihi - $ilo)}]
        lappend out [list $name [expr {100.0 * abs($ilo - [dict get $pred iout_lo]) / [dict get $pred iout_lo]}] \
            [expr {100.0 * abs($rext - [dict get $pred rout]) / [dict get $pred rout]}]]
    }
    return $out
}

package provide danis::pred 0.1
