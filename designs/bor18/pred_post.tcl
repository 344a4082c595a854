# The post script of bor18's pred bench (signoff/bor18.toml): after each run of the deck
# build/bor18/pred.sp, reads the currents from the run's log and prints each sized source's errors
# against danis::size's predictions at the run's process and temperature. Exits 1 on any failure.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root danis]
package require danis::pred
package require danis::size

if {[catch {
    set ::danis::fit::chardir [file join $root build char]
    set specs [::danis::size::read_specs [file join $root designs bor18 sources.tcl]]
    set records [::danis::desc::read_list [file join $root designs bor18 sizes.tcl]]
    foreach row [::danis::pred::sized_post $specs $records [file join $::env(SIGNOFF_DIR) run.log] \
            $::env(SIGNOFF_PROCESS) $::env(SIGNOFF_TEMP)] {
        lassign $row name cur rout
        puts "* $name"
        puts [format "current_err_pct = %.6f" $cur]
        puts [format "rout_err_pct = %.6f" $rout]
    }
} err]} {
    puts stderr "pred_post: $err"
    exit 1
}
