source [file join [file dirname [info script]] setup.tcl]
package require danis::ladder

set lcases [file join $::cases ladder]
set small [file join $lcases small.tcl]

# reader
test ladder-1.1 {the small case reads: 16 codes from K0 down, c0 8, sign 1} -body {
    set d [danis::ladder::read $small]
    list [llength [dict get $d codes]] [lindex [dict get $d codes] 0] [lindex [dict get $d codes] end] \
        [dict get $d c0] [dict get $d sign] [llength [dict get $d segments]]
} -result {16 K0 K15 8 1 19}
foreach {n name pattern} {
    1 missing_key  {*the key "step" is missing}
    2 taken_node   {*segment lad_s7: bottom node VTAP is taken}
    3 short_step   {*step segment lad_s5: 14.99 um2 of body, under 15.0 um2}
    4 out_of_order {*code 1 is out of order (code 0 comes first)}
    5 twice        {*code 3 is given twice}
    6 against_sign {*code 15 moves the trip from code 0's against sign -1}
    7 garbled      {*missing close-brace}
} {
    test ladder-2.$n "a bad description fails: $name" -body {
        danis::ladder::read [file join $lcases $name.tcl]
    } -returnCodes error -match glob -result $pattern
}
test ladder-2.8 {a step segment just over 15 um2 (1.41 x 10.64 um) is accepted} -body {
    danis::ladder::body [lindex [dict get [danis::ladder::read $small] segments] 7]
} -result 15.0024
test ladder-2.9 {codes 8 and 12 swapped are read: the trim benches find it} -body {
    set text [string map {"code 8 K8" "code 8 K12" "code 12 K12" "code 12 K8"} [danis::util::read_file $small]]
    set path [file join [scratch ladder_swap] swap.tcl]
    danis::util::write_atomic $path $text
    lrange [dict get [danis::ladder::read $path] codes] 7 12
} -result {K7 K12 K9 K10 K11 K8}
test ladder-2.10 {a missing description fails} -body {
    danis::ladder::read [file join $lcases nothere.tcl]
} -returnCodes error -match glob -result {*cannot read*}

# design arithmetic
# A hand calculation from the combined models' sky130_fd_pr__res_xhigh_po at tt (body 2000 (l - 0.0592) / weff,
# weff = w - 0.056 - 0.0672 (0.69 - w) under 0.69 um, two heads of 188.2 / (weff + 1.41)): 0.35 x 10 um
# is 73,322.71 + 223.89 = 73,546.61 Ohm, 1.41 x 10.8 um 15,865.29 + 136.18 = 16,001.47 Ohm. With lad_h
# shorted, 5 x 73,546.61 + 15 x 16,001.47 = 607,755.0 Ohm lie above VSS; code 0 taps 387,115.2 Ohm of
# it, code 15 147,093.2 Ohm: 0.6 V x 1.569959 = 0.941975 V, 0.6 V x 4.131768 = 2.479061 V.
test ladder-3.1 {the trips of codes 0 and 15 against the hand calculation} -body {
    set trips [danis::ladder::trips [danis::ladder::read $small]]
    list [format %.5f [lindex $trips 0]] [format %.5f [lindex $trips 15]]
} -result {0.94198 2.47906}
test ladder-3.2 {bor18's ladder: every step 10.8 to 11.0 mV, c0 at 1628.4 mV} -body {
    set trips [danis::ladder::trips [danis::ladder::read [file join $::root designs bor18 trim.tcl]]]
    set steps [lmap a [lrange $trips 0 end-1] b [lrange $trips 1 end] {expr {1000 * ($b - $a)}}]
    list [expr {[tcl::mathfunc::min {*}$steps] >= 10.8}] [expr {[tcl::mathfunc::max {*}$steps] <= 11.0}] \
        [format %.1f [expr {1000 * [lindex $trips 8]}]]
} -result {1 1 1628.4}
test ladder-3.3 {bor18's ladder: hysteresis 0.009, RH 9/21 of VDD within 0.1 %, about 7 MOhm} -body {
    set r [danis::ladder::ratios [danis::ladder::read [file join $::root designs bor18 trim.tcl]]]
    list [format %.3f [expr {[dict get $r hysteresis] - 1}]] \
        [expr {abs([dict get $r rh] / (9.0 / 21) - 1) < 1e-3}] [format %.0f [expr {[dict get $r total] / 1e6}]]
} -result {0.009 1 7}

# schematic
test ladder-4.1 {the small case's schematic: the ladder VDD to VSS, the tree from the taps to VTAP} -body {
    set text [danis::ladder::schematic [danis::ladder::read $small]]
    list [lindex [split $text \n] 1] \
        [regexp -line {^XRlad_h VDD HS VSS lad_h$} $text] [regexp -line {^XRlad_u HS RH VSS lad_u$} $text] \
        [regexp -line {^XRlad_b K15 VSS VSS lad_b$} $text] \
        [regexp -line {^XS0_0L MUX0_0 TRIMB0 K0 VSS lad_sw$} $text] \
        [regexp -line {^XS0_7H MUX0_7 TRIM0 K15 VSS lad_sw$} $text] \
        [regexp -line {^XS3_0H VTAP TRIM3 MUX2_1 VSS lad_sw$} $text] \
        [regexp -line {^XHS HS CMPOB VDD VDD lad_hs$} $text] \
        [llength [regexp -all -inline -line {^XS\S+ } $text]] [llength [regexp -all -inline -line {^XR\S+ } $text]]
} -result {{.subckt bor18_ladder VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 CMPO VTAP RH} 1 1 1 1 1 1 1 30 19}
test ladder-4.2 {no switch lies in the ladder: every resistor joins ladder nodes only} -body {
    set text [danis::ladder::schematic [danis::ladder::read $small]]
    set nodes {VDD HS RH VSS}
    for {set k 0} {$k < 16} {incr k} {lappend nodes K$k}
    set off {}
    foreach line [regexp -all -inline -line {^XR.*$} $text] {
        lassign $line name top bottom
        if {$top ni $nodes || $bottom ni $nodes} {lappend off $name}
    }
    set off
} -result {}
test ladder-4.3 {the codes' taps follow the description: sign -1 puts code 0 on K15} -body {
    set text [danis::ladder::schematic [danis::ladder::read [file join $::cases trim minus.tcl]]]
    list [regexp -line {^XS0_0L MUX0_0 TRIMB0 K15 VSS lad_sw$} $text] [regexp -line {^XS0_7H MUX0_7 TRIM0 K0 VSS lad_sw$} $text]
} -result {1 1}

# placement
test ladder-5.1 {the small case's placement: three rows, every instance once} -body {
    set d [danis::ladder::read $small]
    set text [danis::ladder::placement $d]
    set rows [regexp -all -inline -line {^row .*$} $text]
    set placed [lsort [regexp -all -inline {X[^\s\}]+} [join $rows]]]
    set instances [lsort [lmap line [regexp -all -inline -line {^X\S+} [danis::ladder::schematic $d]] {set line}]]
    list [llength $rows] [lindex $rows 0 1] [lindex $rows 1 1] [lindex $rows 1 4] [lindex $rows 2 1] \
        [lindex $rows 2 2] [lindex $rows 2 end] [expr {$placed eq $instances}]
} -result {3 -flip -flip XS0_7H XRlad_b {XRlad_s15 XRlad_s14} XHS 1}
test ladder-5.2 {a tap out of order takes its leaf with it: codes 8 and 12 swapped} -body {
    set text [string map {"code 8 K8" "code 8 K12" "code 12 K12" "code 12 K8"} [danis::util::read_file $small]]
    set path [file join [scratch ladder_swap_place] swap.tcl]
    danis::util::write_atomic $path $text
    set row [lindex [regexp -all -inline -line {^row .*$} [danis::ladder::placement [danis::ladder::read $path]]] 1]
    lrange $row 4 13
} -result {XS0_7H XS0_7L XS0_6H XS0_4L XS0_5H XS0_5L XS0_4H XS0_6L XS0_3H XS0_3L}

# the command
test ladder-6.1 {danis ladder writes the resistor list, the placement and the schematic} -body {
    set dir [scratch ladder]
    lassign [run_danis ladder $small $dir] status out
    list $status [lmap f [files_in $dir] {file tail $f}]
} -result {0 {ladder_place.tcl ladder_res.tcl bor18_ladder.spice}}
test ladder-6.2 {danis ladder on a bad description fails and writes nothing} -body {
    set dir [scratch ladder_bad]
    lassign [run_danis ladder [file join $lcases short_step.tcl] $dir] status out
    list $status [files_in $dir] [string match *lad_s5* $out]
} -result {1 {} 1}

# the DC table of designs/bor18/benches/ladder_dc.sp (tests/cases/ladder/dc_table.txt: its printed
# table on the extracted ladder, tt, 27 C)
set table [danis::util::read_file [file join $lcases dc_table.txt]]
test ladder-8.1 {the DC table reads: 16 codes, code 8's ratio, RH's} -body {
    set r [danis::ladder::dc_ratios $table]
    list [llength [dict get $r closed]] [lindex [dict get $r closed] 8] [lindex [dict get $r rhfrac] 0]
} -result {16 3.736148676e-01 4.288077255e-01}
test ladder-8.2 {a table without code 15 fails} -body {
    danis::ladder::dc_ratios [regsub -line {^15\t.*$} $table {}]
} -returnCodes error -result {danis: the ladder's DC table has no row for code 15}
test ladder-8.3 {an unread row fails} -body {
    danis::ladder::dc_ratios [string map {3.736148676e-01 nan} $table]
} -returnCodes error -match glob -result {*unread row: "8	*}
test ladder-8.4 {an empty output fails} -body {
    danis::ladder::dc_ratios "Error: no such vector"
} -returnCodes error -result {danis: the ladder's DC table has no row for code 0}

# the generator
test ladder-7.1 {designs/bor18/trim.tcl is what tools/ladder_lengths.tcl writes} -body {
    set path [file join [scratch ladder_lengths] trim.tcl]
    exec [info nameofexecutable] [file join $::root tools ladder_lengths.tcl] $path
    expr {[danis::util::read_file $path] eq [danis::util::read_file [file join $::root designs bor18 trim.tcl]]}
} -result 1

cleanupTests
