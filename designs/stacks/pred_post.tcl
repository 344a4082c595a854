# The post script of the stacks library's pred bench (signoff/stacks.toml): after each run of the
# deck build/stacks/pred.sp, reads the currents from the run's log and prints each cell's errors
# against the tool's predictions at the run's process and temperature. Exits 1 on any failure.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root danis]
package require danis::pred

if {[catch {
    set ::danis::fit::chardir [file join $root build char]
    set cells [::danis::desc::read_list [file join $root designs stacks cells.tcl]]
    foreach row [::danis::pred::post $cells [file join $::env(SIGNOFF_DIR) run.log] \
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
