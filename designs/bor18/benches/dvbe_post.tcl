# Post script of the dVBE bench: dvbe_card_err_pct, dVBE at the design current against the card's
# NF(T) (kT/q) ln 8, from the run's log. Exits 1 on any failure.
set root [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]]
lappend auto_path [file join $root danis]
package require danis::pnpcard

if {[catch {
    set error [::danis::pnpcard::post [file join $::env(SIGNOFF_DIR) run.log] \
        [file join $root designs bor18 pnp.tcl]]
    puts [format "dvbe_card_err_pct = %.6f" $error]
} err]} {
    puts stderr "dvbe_post: $err"
    exit 1
}
