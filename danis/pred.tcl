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

package provide danis::pred 0.1
