#!/usr/bin/env tclsh
# The headroom table of bor18's comparator pair at 0.6 V inputs, from the characterisation's tables
# (build/char): the pair's stack of cmp_in (designs/bor18/cells.tcl) in each device at half the
# tail's current, the load cmp_pl of the size record as a diode.
#   nfet pair: tail = 0.6 - VGS, out = VDD - VSG(cmp_pl) - tail
#   pfet pair: tail = VDD - 0.6 - VSG (its load, an nfet diode, is not drawn)
#   tclsh tools/headroom_cmp.tcl [VDD]
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root danis]
package require danis
set ::danis::fit::chardir [file join $root build char]

set vdd [expr {$argc > 0 ? [lindex $argv 0] : 1.3}]
set input 0.6
set half 104e-9

proc named {path name} {
    foreach p [danis::desc::read_list $path] {
        if {[dict get $p name] eq $name} {return [dict remove $p name]}
    }
    error "headroom_cmp: no $name in $path"
}
set pair [named [file join $root designs bor18 cells.tcl] cmp_in]
set load [named [file join $root designs bor18 sizes.tcl] cmp_pl]

puts "| device | least tail Vds (V) | where | least output Vds (V) | where |"
puts "|---|---|---|---|---|"
foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt} {
    set p [dict replace $pair device $device]
    set tmin {}
    set omin {}
    foreach corner {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            set where "$corner [format %+d $temp] C"
            # no Vgs of the grid carries the current: the stack has no gate control there
            if {[catch {danis::fit::vgs_for $p $corner $temp $half 0.3} vgs]} {
                set tmin [list {} "no Vgs carries [expr {round($half * 1e9)}] nA at $where"]
                break
            }
            if {[string match n* $device]} {
                set tail [expr {$input - $vgs}]
                set out [expr {$vdd - [danis::fit::vgs_for $load $corner $temp $half diode] - $tail}]
                if {$omin eq "" || $out < [lindex $omin 0]} {set omin [list $out $where]}
            } else {
                set tail [expr {$vdd - $input - $vgs}]
            }
            if {$tmin eq "" || $tail < [lindex $tmin 0]} {set tmin [list $tail $where]}
        }
        if {[lindex $tmin 0] eq ""} break
    }
    set row [list $device]
    foreach figure [list $tmin $omin] {
        if {[lindex $figure 0] eq ""} {
            lappend row - [expr {$figure eq "" ? "-" : [lindex $figure 1]}]
        } else {
            lappend row [format %.3f [lindex $figure 0]] [lindex $figure 1]
        }
    }
    puts "| [join $row { | }] |"
}
