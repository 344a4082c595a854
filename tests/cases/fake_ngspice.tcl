# A stand-in for ngspice in the tests of danis::spice: it prints what the deck asks it to.
# Called as `tclsh fake_ngspice.tcl -b DECK`: prints the rest of every deck line that starts with
# "*say ", then exits with the status of a line "*exit N" (0 without one).
set deck [lindex $argv end]
set fh [open $deck r]
set status 0
while {[gets $fh line] >= 0} {
    if {[string match "\*say *" $line]} {
        puts [string range $line 5 end]
    } elseif {[regexp {^\*exit (\d+)} $line -> status]} {
    }
}
close $fh
exit $status
