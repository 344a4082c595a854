# Tests of danis::top, the plan of a top level, and of `danis top-layout`. The cases in tests/cases/top
# use a test block blk (10 x 5 um, ports on metal 4 tracks 4 um long from its left edge: VSS 0.6 um
# wide at 0.2 um, A at 1.3, Z at 2.2, VDD 0.6 um wide at 4.2) and a top level duo of two of them.
source [file join [file dirname [info script]] setup.tcl]
package require danis::top

set tcases [file join $::cases top]
proc top_of {place {magdir ""} {overrides {}}} {
    global tcases
    if {$magdir eq ""} {set magdir $tcases}
    danis::top::load [file join $tcases $place] [file join $tcases top.spice] $magdir \
        [file join $tcases spice] $overrides
}

# the placement
test top-1.1 {the good placement: cell, spacing in 5 nm units, the column} -body {
    danis::top::read_place [file join $tcases good.tcl]
} -result {cell duo spacing 400 column {XA XB}}
foreach {n name pattern} {
    2 twice    {*the placement places XA twice}
    3 missing  {*instance XB of duo is not placed}
    4 unknown  {*the placement names XC, which duo has no instance of}
    5 offgrid  {*spacing = "2.002" is no length of 0 um or more on the 5 nm grid}
    6 nocolumn {*says no column}
    7 lost     {*no netlist of block none beside *}
    8 loose    {*net NC reaches no block}
} {
    test top-1.$n "a bad placement fails: $name" -body {
        top_of $name.tcl
    } -returnCodes error -match glob -result $pattern
}

# The channel holds a line for each net, the ports first, 0.64 um apart from 0.17 um; the blocks
# stand 2 um to its right (at 4.9 um), XB 2 um over XA.
test top-2.1 {the channel's lines and the blocks' places} -body {
    set p [top_of good.tcl]
    list [dict get $p lines] [dict get $p instances] [dict get $p bbox]
} -result {{{VDD 0.170 4.310 11.690 0.340} {VSS 0.810 0.310 7.690 0.340} {IN 1.450 1.145 1.855 0.340} {OUT 2.090 9.045 9.755 0.340} {MID 2.730 2.210 8.690 0.340}} {{XA blk 4.900 0.000 0} {XB blk 4.900 7.000 0}} {0.000 0.000 14.900 12.000}}

# Each stub runs on metal 4 from its line (a via 3's half width and 5 nm past its middle) 0.3 um into
# its block's track, at the track's height, and a via 3 on its line joins them.
test top-2.2 {every port's track reaches its net's line by a stub and a via 3} -body {
    set p [top_of good.tcl]
    set vias [lsearch -all -inline -index 0 [dict get $p paint] via3]
    set out {}
    foreach s [dict get $p stubs] {
        lassign $s inst pin net x1 y1 x2 y2
        set x [lindex [lsearch -inline -index 0 [dict get $p lines] $net] 1]
        set hit [lsearch -inline -exact $vias [list via3 [format %.3f [expr {$x - 0.16}]] \
            [format %.3f [expr {($y1 + $y2) / 2 - 0.16}]] [format %.3f [expr {$x + 0.16}]] \
            [format %.3f [expr {($y1 + $y2) / 2 + 0.16}]]]]
        lappend out [list $inst $pin $net [format %.3f [expr {$x - $x1}]] $x2 [expr {$hit ne ""}]]
    }
    set out
} -result {{XA VDD VDD 0.165 5.200 1} {XA VSS VSS 0.165 5.200 1} {XA A IN 0.165 5.200 1} {XA Z MID 0.165 5.200 1} {XB VDD VDD 0.165 5.200 1} {XB VSS VSS 0.165 5.200 1} {XB A MID 0.165 5.200 1} {XB Z OUT 0.165 5.200 1}}
test top-2.3 {every net labelled on its line, the ports as ports in order} -body {
    lmap l [dict get [top_of good.tcl] labels] {list [lindex $l 0] [lindex $l 1] [lindex $l end]}
} -result {{VDD metal3 1} {VSS metal3 2} {IN metal3 3} {OUT metal3 4} {MID metal3 0}}

# Z of this blk starts 1 um right of its left edge, as a block drawn without ports left has it.
test top-2.4 {a port whose track does not reach its block's left edge fails} -body {
    top_of good.tcl [file join $tcases inward]
} -returnCodes error -match glob -result {*port Z of *inward/blk.mag is no metal 4 track that reaches its left edge (draw blk with ports left)}
# Z of this blk is 0.3 um wide, under a via 3 with its metal 4 (0.33 um).
test top-2.5 {a port track too narrow for a via 3 fails} -body {
    top_of good.tcl [file join $tcases narrow]
} -returnCodes error -match glob -result {*port Z of *narrow/blk.mag is narrower than a via 3 with its metal 4}
# The stubs of VSS (0.2 to 0.8 um) and A (1.3 to 1.7) stand 0.5 um apart: under a spacing of 0.55 um
# they fail, at 0.5 um they pass.
test top-2.6 {stubs of two nets nearer than metal 4's spacing fail} -body {
    list [catch {top_of good.tcl "" {m4_space 0.55}} err] $err [catch {top_of good.tcl "" {m4_space 0.5}}]
} -result {1 {danis: the stubs of XA VSS and XA A come nearer than metal 4's spacing} 0}

# The command line fails before Magic on a bad placement, and writes nothing.
test top-3.1 {danis top-layout of a bad placement fails and writes nothing} -setup {
    set dir [scratch top-layout-bad]
    file mkdir [file join $dir mag]
    file copy [file join $tcases blk.mag] [file join $dir mag]
    set before [files_in $dir]
} -body {
    lassign [run_danis top-layout [file join $tcases unknown.tcl] [file join $tcases top.spice] $dir] status out
    list $status [string match {*names XC*} $out] [expr {[files_in $dir] eq $before}]
} -result {1 1 1}

cleanupTests
