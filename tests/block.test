# Tests of danis::block, the placement and wiring plan of a block drawn from its schematic, and of
# `danis block-layout`. The plan is pure Tcl; drawing it needs Magic, and its DRC, LVS and extraction
# are signoff's. The cases in tests/cases/block use a test cell tiny (1.0 x 2.23 um, metal 1 pins A at
# its bottom and Z at its top) and a block top of three of them.
source [file join [file dirname [info script]] setup.tcl]
package require danis::block

set bcases [file join $::cases block]
set cells [file join $bcases cells]
proc plan_of {place {magdir ""}} {
    global bcases cells
    if {$magdir eq ""} {set magdir [file join $cells mag]}
    danis::block::load [file join $bcases $place] [file join $bcases top.spice] $magdir [file join $cells spice]
}

# Reading the schematic, the cells' pins and their layouts.
test block-1.1 {the subcircuit top: its ports and its instances' cells and nets} -body {
    set s [danis::block::read_subckt [file join $bcases top.spice] top]
    list [dict get $s ports] [lmap i [dict get $s instances] {list [dict get $i name] [dict get $i cell] [dict get $i nets]}]
} -result {{IN OUT VSS} {{X1 tiny {IN N1}} {X2 tiny {N1 OUT}} {X3 tiny {VSS N1}}}}
test block-1.2 {a subcircuit with a device that is no cell fails, naming its line} -body {
    danis::block::read_subckt [file join $bcases top.spice] bad
} -returnCodes error -match glob -result {*line 10: "R1 IN VSS 1k" is no cell instance*}
test block-1.3 {a subcircuit that the schematic does not hold fails} -body {
    danis::block::read_subckt [file join $bcases top.spice] other
} -returnCodes error -match glob -result {*holds no subcircuit other*}
test block-1.4 {a cell's pin order comes from its netlist's .subckt line} -body {
    danis::block::read_pins [file join $cells spice tiny.spice] tiny
} -result {A Z}
test block-1.5 {a layout's outline and pins, in 5 nm units (magscale 1 2)} -body {
    set m [danis::block::read_mag [file join $cells mag tiny.mag]]
    list [dict get $m bbox] [dict get $m ports]
} -result {{0 0 200 446} {A {metal1 {0 0 200 46}} Z {metal1 {0 400 200 446}}}}
test block-1.6 {a layout without magscale is in 10 nm units, as Magic saves a cell on the 10 nm grid} -body {
    set m [danis::block::read_mag [file join $cells mag tiny10.mag]]
    list [dict get $m bbox] [dict get $m ports]
} -result {{0 0 200 446} {A {metal1 {0 0 200 46}} Z {metal1 {0 400 200 446}}}}
test block-1.7 {a garbled pin line of a layout fails, naming its line} -body {
    danis::block::read_mag [file join $bcases garbled tiny.mag]
} -returnCodes error -match glob -result {*tiny.mag line 11 is not understood: "rlabel metal1 0 400 200 0 Z"}
test block-1.8 {a plan over a garbled layout fails} -body {
    plan_of good.tcl [file join $bcases garbled]
} -returnCodes error -match glob -result {*line 11 is not understood*}
test block-1.9 {a cell whose layout lacks a pin's port label fails, naming the pin} -body {
    plan_of good.tcl [file join $bcases noport]
} -returnCodes error -match glob -result {*has no port label Z (pins of tiny: A Z)}
test block-1.10 {a missing layout fails} -body {
    plan_of good.tcl [file join $bcases nothere]
} -returnCodes error -match glob -result {*cannot read the layout*tiny.mag}

# The placement.
test block-2.1 {the good placement: cell, spacing in 5 nm units, rails, rows} -body {
    danis::block::read_place [file join $bcases good.tcl]
} -result {rows {{X1 X2} X3} flips {0 0} cell top spacing 200 rails VSS ports {}}
test block-2.8 {ports left: the placement names the edge} -body {
    dict get [danis::block::read_place [file join $bcases escape.tcl]] ports
} -result left
test block-2.9 {ports right: the placement names the edge} -body {
    dict get [danis::block::read_place [file join $bcases escape_right.tcl]] ports
} -result right
test block-2.10 {ports with an edge that a block does not have fails} -body {
    plan_of badedge.tcl
} -returnCodes error -match glob -result {*ports = "up" is no edge (left or right)}
foreach {n name pattern} {
    2 missing  {*instance X3 of top is not placed}
    3 unknown  {*the placement names X9, which top has no instance of}
    4 twice    {*the placement places X1 twice}
    5 offgrid  {*spacing = "1.002" is no length of 0 um or more on the 5 nm grid}
    6 badrail  {*the rail VDD is no net of top}
    7 nocell   {*"R1 IN VSS 1k" is no cell instance*}
} {
    test block-2.$n "a bad placement fails: $name" -body {
        plan_of $name.tcl
    } -returnCodes error -match glob -result $pattern
}

# The plan of the good placement, from the rules of danis::block (tracks 0.4 um, the rail 0.6 um,
# 0.3 um apart; 0.4 um between the pins a side serves and its first track; tiny is 2.23 um high, its
# pins 0.23 um bars at its edges). A row of tiny has room inside for 2.23 - 2 x 0.23 - 2 x 0.4 = 0.97 um
# of tracks, one line of both its sides, and N1 (the longest, from 0 to 3 um with its riser's room)
# takes it in both rows; the other tracks lie outward, in the gaps:
#   below row 0: IN, 0.4 um from 0.4 um; row 0 from 1.2 to 3.43 um, N1's track inside it at 2.03;
#   above row 0: N1 and OUT (two lines, 3.83 to 4.93 um), then VSS (the rail) for row 1, 0.6 um up to
#   0.4 um under it; row 1 from 6.33 to 8.56 um, N1's track inside it at 7.73;
#   N1 has three tracks: one riser, in the free column between X1 and X2 (1.5 um).
test block-3.1 {the tiny block's tracks on metal 4: 2, 3 and 1 in its three bands} -body {
    lmap t [dict get [plan_of good.tcl] tracks] {lrange $t 0 2}
} -result {{IN 0 0.600} {N1 0 2.030} {N1 1 4.030} {OUT 1 4.730} {VSS 1 5.630} {N1 2 7.730}}
test block-3.2 {the tiny block: bands, riser, outline} -body {
    set p [plan_of good.tcl]
    list [dict get $p bands] [dict get $p risers] [dict get $p bbox] [llength [dict get $p straps]]
} -result {{{0.400 2.230 {IN N1}} {3.830 5.930 {N1 OUT VSS}} {7.530 7.930 N1}} {{N1 1.500 1.830 7.930 0.340}} {0.000 0.000 3.000 8.660} 6}
test block-3.3 {the tiny block: instances at their rows, labels of every net on metal 4, ports in order} -body {
    set p [plan_of good.tcl]
    list [dict get $p instances] [lmap l [dict get $p labels] {list [lindex $l 0] [lindex $l 1] [lindex $l end]}]
} -result {{{X1 tiny 0.000 1.200 0} {X2 tiny 2.000 1.200 0} {X3 tiny 0.000 6.330 0}} {{IN metal4 1} {OUT metal4 2} {VSS metal4 3} {N1 metal4 0}}}
test block-3.4 {each strap ends on its own track: X1's and X3's straps} -body {
    lmap s [dict get [plan_of good.tcl] straps] {
        if {[lindex $s 0] ne "X1" && [lindex $s 0] ne "X3"} continue
        set s
    }
} -result {{X1 A IN 0 0.500 0.400 1.530} {X1 Z N1 1 0.500 3.130 4.230} {X3 A VSS 1 0.500 5.330 6.660} {X3 Z N1 2 0.500 7.530 8.660}}

# A flipped row: its cells mirrored in y, so that A of X1 and X2 goes up into band 1 with A of X3,
# and Z down into band 0; X1's origin stands at the top of its row (1.2 + 2.23 um).
test block-3.5 {a flipped row sends its cells' bottom pins into the band above} -body {
    set p [plan_of flip.tcl]
    list [lmap c [dict get $p bands] {lindex $c 2}] [lindex [dict get $p instances] 0]
} -result {{{N1 OUT} {IN N1 VSS} N1} {X1 tiny 0.000 3.430 1}}

# Two slim cells (0.4 um wide) that abut, their pins of one net side by side: the vias' metal 1 boxes
# (0.32 um) stand 0.08 um apart and the straps (0.34 um) 0.06 um, under the spacing of metal 1 (0.14)
# and 3 (0.30): a bridge fills each gap, on metal 1 and 3 for P and again for Q; the metal 2 pads
# (0.4 um) abut and need none.
test block-3.6 {straps of one net nearer than the spacing are bridged} -body {
    set p [danis::block::load [file join $bcases pair.tcl] [file join $bcases top.spice] \
        [file join $cells mag] [file join $cells spice]]
    set bridges {}
    foreach item [dict get $p paint] {
        lassign $item layer x1 y1 x2 y2
        if {$layer in {metal1 metal3} && $x1 < 0.4 && $x2 > 0.4} {lappend bridges $item}
    }
    set bridges
} -result {{metal1 0.360 0.000 0.440 0.260} {metal3 0.370 -0.070 0.430 1.030} {metal1 0.360 2.000 0.440 2.260} {metal3 0.370 1.930 0.430 3.030}}

# N1 joins X1 (row 0) and X3 (row 1): its riser crosses both rows on metal 3, and its three tracks
# on metal 4 each take a via 3 from it; the other nets' tracks cross over the riser.
test block-3.7 {two rows whose net crosses over a row: metal 4 tracks, a metal 3 riser through both rows} -body {
    set p [plan_of good.tcl]
    lassign [lindex [dict get $p risers] 0] net x y1 y2
    set rows [lmap i [dict get $p instances] {lindex $i 3}]
    set via3 0
    foreach item [dict get $p paint] {
        lassign $item layer vx1 vy1 vx2 vy2
        if {$layer eq "via3" && $vx1 < $x && $vx2 > $x} {incr via3}
    }
    set metal4 [llength [lsearch -all -index 0 [dict get $p paint] metal4]]
    list $net [expr {$y1 < 3.43 && $y2 > 6.33}] $via3 $metal4
} -result {N1 1 3 6}

# A strap on a metal 3 pin whose track (net A, 0.4 um wide at y = 0.5 um) holds x 0 to 1.0 um, beside
# net B's track on the same line from 1.5 um: a via 3 at 1.1 um grows A's track to 1.265 um, 0.235 um
# from B's, under metal 4's spacing (0.30 um), and is refused, so the strap must move; at 0.75 um it
# stays within A's track and passes.
test block-3.8 {a via 3 nearer than the spacing to another net's track is refused, and one further off taken} -body {
    set r [danis::block::rules]
    set p [dict create net A layer metal3 rect {0 0 400 40}]
    set local [dict create m1 {} m2 {} m3 {} blocked {}]
    set placed [dict create m1 {} m2 {} m3 {} m4 {{B {300 60 500 140}}}]
    set line {100 80 0 200}
    lmap x {220 150} {
        set cand [dict create x $x m1 "" via1 "" m2 "" via2 "" m3 [list [expr {$x - 34}] 0 [expr {$x + 34}] 140] \
            via3 [list [expr {$x - 32}] 68 [expr {$x + 32}] 132]]
        expr {[danis::block::fits $cand $p $line $local $placed $r] ne ""}
    }
} -result {0 1}

# With metal 4's spacing at 2 um every via 3 comes nearer than that to another net's track: the first
# pin placed has no place, and the plan fails naming it.
test block-3.13 {a strap with no place for its via 3 fails the plan, naming its pin} -body {
    danis::block::load [file join $bcases good.tcl] [file join $bcases top.spice] \
        [file join $cells mag] [file join $cells spice] {m4_space 2.0}
} -returnCodes error -match glob -result {*no place for a via and strap on pin A of X1 (net IN) clear of the cells' metal and the plan's}

# tiny's 0.97 um inside holds one line of tracks: laid inward all the same, band 0's two nets, whose
# tracks overlap in x, need 1.1 um, and IN gets none.
test block-3.9 {a band laid where the rows have no room for it leaves a net without a track and fails} -body {
    set place [danis::block::read_place [file join $bcases good.tcl]]
    set subckt [danis::block::read_subckt [file join $bcases top.spice] top]
    set mag [danis::block::read_mag [file join $cells mag tiny.mag]]
    set pins [danis::block::read_pins [file join $cells spice tiny.spice] tiny]
    set r [danis::block::rules]
    set rows [danis::block::place_rows $subckt $place [dict create tiny [dict create pins $pins mag $mag]]]
    set sides [danis::block::sides_of $rows [danis::block::pins_of $subckt $rows 200] VSS $r]
    danis::block::place_bands $rows $sides {} $r
} -returnCodes error -match glob -result {*net IN has no track: the tracks of band 0 (*) need 1.100 um over row 0, which has room for 0.970 um}
test block-3.14 {a track narrower than a via 3 with its metal 3 and 4 beyond it fails} -body {
    danis::block::rules {track 0.36}
} -returnCodes error -result {danis: track = 0.360 um is narrower than a via 3 and its enclosures (0.380 um)}
test block-3.10 {a rule that the table does not hold fails} -body {
    plan_of good.tcl
    danis::block::rules {via9 0.2}
} -returnCodes error -result {danis: no rule via9}

# X1 and X2 in one column, X2 mirrored on top: X1's Z (N1) and X2's Z (OUT) face each other, so each
# turns round, and a metal 2 leg leads it out of its cell to a strap beside the column (right of it,
# within the rows; 1.17 um, a strap's half width past the cells' edge at 1.0 um).
test block-3.11 {pins that face each other in a column are led out sideways} -body {
    set p [plan_of column.tcl]
    set legs {}
    foreach item [dict get $p paint] {
        lassign $item layer x1 y1 x2 y2
        if {$layer eq "metal2" && $x2 - $x1 > 0.5} {lappend legs $item}
    }
    list [lindex [dict get $p instances] 1] [lmap s [dict get $p straps] {
        if {[lindex $s 1] ne "Z" || [lindex $s 0] eq "X3"} continue
        lrange $s 0 4
    }] [lrange $legs 0 1]
} -result {{X2 tiny 0.000 6.460 1} {{X1 Z N1 0 1.170} {X2 Z OUT 1 1.170}} {{metal2 0.300 1.930 1.370 2.330} {metal2 0.300 4.160 1.370 4.560}}}
test block-3.12 {a column of three cells fails} -body {
    plan_of three.tcl
} -returnCodes error -match glob -result {*a slot of a row is one instance or a column of two: "X1 X2 X3"}

# Each port's label lies on its lowest track, which runs to the named edge of the block (0 and 3.0 um):
# OUT's track, 1.83 to 3.0 um without the key, runs from 0 with ports left; IN's, 0 to 1.17 um, runs
# to 3.0 um with ports right. N1 is no port and keeps its span.
test block-3.15 {ports left and right: every port's track reaches that edge} -body {
    lmap place {good.tcl escape.tcl escape_right.tcl} {
        set p [plan_of $place]
        lmap l [dict get $p labels] {list [lindex $l 0] [lindex $l 2] [lindex $l 4]}
    }
} -result {{{IN 0.000 1.170} {OUT 1.830 3.000} {VSS 0.000 1.170} {N1 0.000 3.000}} {{IN 0.000 1.170} {OUT 0.000 3.000} {VSS 0.000 1.170} {N1 0.000 3.000}} {{IN 0.000 3.000} {OUT 1.830 3.000} {VSS 0.000 3.000} {N1 0.000 3.000}}}

# The reference as make bor18 builds it: every instance of its schematic placed once, every port labelled.
test block-4.1 {the reference's plan places every instance of its schematic and labels its ports} -body {
    set dir [file join $::root build bor18]
    set schematic [file join $::root designs bor18 bor18_ref.spice]
    set p [danis::block::load [file join $::root designs bor18 ref_place.tcl] $schematic \
        [file join $dir mag] [file join $dir spice]]
    set s [danis::block::read_subckt $schematic bor18_ref]
    set ports {}
    foreach l [dict get $p labels] {
        if {[lindex $l end] > 0} {lappend ports [lindex $l 0]}
    }
    list [expr {[lsort [lmap i [dict get $p instances] {lindex $i 0}]] eq [lsort [lmap i [dict get $s instances] {dict get $i name}]]}] \
        [expr {$ports eq [dict get $s ports]}] [lmap net {VG A B X} {expr {[lsearch -index 0 [dict get $p labels] $net] >= 0}}]
} -result {1 1 {1 1 1 1}}

# The command line fails before Magic on a bad placement, and writes nothing.
test block-5.1 {danis block-layout of a bad placement fails and writes nothing} -setup {
    set dir [scratch block-layout-bad]
    file copy [file join $cells mag] [file join $cells spice] $dir
    set before [files_in $dir]
} -body {
    lassign [run_danis block-layout [file join $bcases unknown.tcl] [file join $bcases top.spice] $dir] status out
    list $status [string match {*names X9*} $out] [expr {[files_in $dir] eq $before}]
} -result {1 1 1}

cleanupTests
