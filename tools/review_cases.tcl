# tools/review_cases.tcl -- the sizer's failing cases of the second review (R18, R19, R21) run again,
# and the Pelgrom fits, as the tables of docs/sizing.md print them.
#
#   tclsh tools/review_cases.tcl
#
# R18  a ratio-4 pfet_01v8 mirror of a 250 nA source: the sized pair, and the mirror wired to the
#      reference's diode in ngspice (danis::sizeout::check, tt, 27 C)
# R19  the Pelgrom fit of each device and unit length from the matching tables (sigma over the mean)
# R21  a 1 uA nfet_01v8_lvt pair (a 1:1 mirror) at sigma_max_pct 0.5, and at a bound 3 % under the
#      least sigma that any candidate reaches, with the sizer's error message
# Needs the tables of build/char.

namespace eval ::danis::review {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
lappend auto_path [file join $::danis::review::root danis]
package require danis
package require danis::sizeout

proc ::danis::review::cell {e} {
    return [::danis::desc::cellname [dict remove [dict get $e params] name]]
}

proc ::danis::review::r18 {} {
    set specs [::danis::size::resolve {
        {ref {device pfet_01v8 current 250n vds {0.3 1.0} lunit 1}}
        {mir {device pfet_01v8 kind mirror of ref ratio 4 vds {0.3 1.0}}}
    }]
    set results [::danis::size::size $specs]
    puts "R18: a ratio-4 pfet_01v8 mirror of a 250 nA source, vds 0.3 to 1.0 V"
    puts ""
    puts "| source | cell | devices (fingers x copies) | area (um2) | Vgs at tt (V) |"
    puts "|---|---|---|---|---|"
    foreach r $results {
        lassign $r name spec e
        set p [dict get $e params]
        puts [format "| %s | %s | %d | %.2f | %.4f |" $name [cell $e] \
            [expr {[dict get $p f] * [dict get $p copies]}] [dict get $e area] [dict get $e at {tt 27} vgs]]
    }
    puts ""
    puts "| source | figure | predicted | ngspice, gate on ref's diode | error (%) |"
    puts "|---|---|---|---|---|"
    foreach row [::danis::sizeout::check $results [exec nproc]] {
        lassign $row name figure pred got err
        puts [format "| %s | %s | %.5g | %.5g | %.2f |" $name $figure $pred $got $err]
    }
    puts ""
}

proc ::danis::review::r19 {} {
    puts "R19: Pelgrom fits of sigma over the mean"
    puts ""
    puts "| device | unit length (um) | A_VT (mV um) | A_beta (% um) | rows fitted | rows left out (> 30 %) | largest error at its rows (%) |"
    puts "|---|---|---|---|---|---|---|"
    foreach device {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
        foreach lunit [dict get $::danis::desc::lunits $device] {
            set c [::danis::fit::pelgrom $device $lunit]
            puts [format "| %s | %g | %.2f | %.2f | %d | %d | %.0f |" $device $lunit \
                [expr {1000 * [dict get $c avt]}] [expr {100 * [dict get $c abeta]}] \
                [dict get $c rows] [dict get $c left] [dict get $c err_pct]]
        }
    }
    puts ""
}

proc ::danis::review::r21 {} {
    set pair {
        {ref {device nfet_01v8_lvt current 1u vds {0.3 1.5}}}
        {mir {device nfet_01v8_lvt kind mirror of ref ratio 1 vds {0.3 1.5} sigma_max_pct 0.5}}
    }
    puts "R21: a 1 uA nfet_01v8_lvt pair (1:1 mirror), vds 0.3 to 1.5 V"
    puts ""
    set t0 [clock milliseconds]
    set results [::danis::size::size [::danis::size::resolve $pair]]
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    foreach r $results {
        lassign $r name spec e
        puts [format "- sigma_max_pct 0.5: %s %s, %.1f um2 of layout, %.1f um2 of gate%s (%.1f s)" $name [cell $e] \
            [dict get $e area] [::danis::size::gate_area [dict get $e params]] \
            [expr {[dict get $e sigma] ne "" ? [format ", sigma %.3f %%" [dict get $e sigma]] : ""}] $seconds]
    }
    # The least sigma of any candidate, each evaluated at tt, 27 C.
    set specs [::danis::size::resolve $pair]
    set members [lmap x $specs {list [lindex $x 0] [lindex $x 1]}]
    set least ""
    foreach cand [::danis::size::group_candidates $members] {
        set ref [dict get $cand members ref params]
        if {[catch {::danis::fit::vgs_for $ref tt 27 1e-6 diode} vgs]} continue
        set s [::danis::size::sigma [dict get $cand members mir params] $ref $vgs]
        if {$least eq "" || $s < $least} {set least $s}
    }
    set bound [format %.4f [expr {0.97 * $least}]]
    lset pair 1 1 [dict replace [lindex $pair 1 1] sigma_max_pct $bound]
    set t0 [clock milliseconds]
    catch {::danis::size::size [::danis::size::resolve $pair]} message
    set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
    puts [format "- the least sigma of any candidate: %.4f %%; at sigma_max_pct %s (%.1f s):" $least $bound $seconds]
    puts "  `$message`"
    puts ""
}

if {[catch {
    set ::danis::fit::chardir [file join $::danis::review::root build char]
    set ::danis::spice::rundir [file join $::danis::review::root build run review]
    ::danis::review::r18
    ::danis::review::r19
    ::danis::review::r21
} err]} {
    puts stderr $err
    exit 1
}
