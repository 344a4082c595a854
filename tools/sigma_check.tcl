# tools/sigma_check.tcl -- the sizer's predicted sigma against mismatch runs of the sized mirrors.
#
#   tclsh tools/sigma_check.tcl        prints the table of docs/sizing.md ("Sigma against mismatch runs")
#
# Each case is sized from the tables; its own mirror (its stack on the diode of its reference, fed
# with the reference's current) runs 200 mismatch samples at that current (tt with mismatch, 27 C,
# output at the top of its vds range), in decks of about 400 devices, one seed a deck. The tests of
# tests/size.test (size-9.*) source this file and hold each prediction within 25 % of its run.
# Needs the tables of build/char.

namespace eval ::danis::sigmacheck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable samples 200
    # Devices a deck: the kit's models take about 1 MB and 10 to 20 ms of ngspice's set-up a device
    # instance, growing faster than the count past some hundreds.
    variable devices 400
    # The cases of the table: name, then danis size's command-line options.
    variable cases {
        src_slow {-device pfet_01v8 -current 20n -vds 0.7:1.8 -rout 0.5G -sigma 4 -lunit 1 -pin {n 4}}
        n015 {-device nfet_01v8 -current 1u -vds 0.3:1.5 -sigma 5 -lunit 0.15}
        src_match {-device pfet_01v8 -current 20n -vds 0.7:1.8 -sigma 0.5 -lunit 1}
    }
}
lappend auto_path [file join $::danis::sigmacheck::root danis]
package require danis
package require danis::sizeout

# Size a spec list, run the mismatch samples of source name's mirror; {name cell predicted simulated
# mean samples}, sigma over the mean in %.
proc ::danis::sigmacheck::compare {name specs workers} {
    variable samples
    variable devices
    set results [::danis::size::size $specs]
    set e [lindex [lsearch -inline -index 0 $results $name] 2]
    set ref [lindex [lsearch -inline -index 0 $results [dict get $e ref]] 2]
    set count 0
    foreach p [list [dict get $e params] [dict get $ref params]] {
        incr count [expr {[dict get $p copies] * [dict get $p f] * [dict get $p n]}]
    }
    set per_deck [expr {max(1, $devices / $count)}]
    lassign [::danis::sizeout::mismatch $results $name $samples $per_deck $workers] simulated mean n
    return [list $name [::danis::desc::cellname [dict remove [dict get $e params] name]] \
        [dict get $e sigma] $simulated $mean $n]
}

proc ::danis::sigmacheck::main {} {
    variable root
    variable cases
    set ::danis::fit::chardir [file join $root build char]
    set ::danis::spice::rundir [file join $root build run sigma]
    puts "| source | cell | predicted sigma / mean (%) | simulated, 200 samples (%) | mean ratio | prediction over simulation |"
    puts "|---|---|---|---|---|---|"
    foreach {name options} $cases {
        lassign [compare $name [::danis::size::parse -name $name {*}$options] [exec nproc]] \
            - cell predicted simulated mean n
        puts [format "| %s | %s | %.3f | %.3f | %.4f | %+.1f %% |" $name $cell $predicted $simulated $mean \
            [expr {100.0 * ($predicted - $simulated) / $simulated}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::danis::sigmacheck::main} err]} {
        puts stderr $err
        exit 1
    }
}
