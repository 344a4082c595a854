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
} -result {rows {{X1 X2} X3} flips {0 0} cell top spacing 200 rails VSS}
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

# The plan of the good placement, from the rules of danis::block (tracks 0.4 um, the rail 0.8 um,
# 0.3 um apart; a side of a band 0.5 um from the pins it serves; tiny is 2.23 um high, its pins
# 0.23 um bars at its edges). tiny has no room inside for a side of tracks (2.23 - 2 x 0.23 - 2 x 0.5
# = 0.77 um, a side needs 1.1), so every side lies outward, beyond its row's edge pins:
#   band 0, below row 0: A of X1 (IN) and of X2 (N1), 1.1 um from 0.5 um; row 0 from 2.1 to 4.33 um;
#   band 1: Z of X1 (N1) and X2 (OUT) above row 0, 1.1 um from 4.83; A of X3 (VSS, the rail) below
#   row 1, 0.8 um up to 0.5 um under it; row 1 from 7.53 to 9.76 um;
#   band 2: Z of X3 (N1), 0.4 um from 10.26 um; the block 10.66 um high.
#   N1 has three tracks: one riser, in the free column between X1 and X2 (1.14 um).
test block-3.1 {the tiny block's tracks on metal 4: 2, 3 and 1 in its three bands} -body {
    lmap t [dict get [plan_of good.tcl] tracks] {lrange $t 0 2}
} -result {{IN 0 0.700} {N1 0 1.400} {N1 1 5.030} {OUT 1 5.730} {VSS 1 6.630} {N1 2 10.460}}
test block-3.2 {the tiny block: bands, riser, outline} -body {
    set p [plan_of good.tcl]
    list [dict get $p bands] [dict get $p risers] [dict get $p bbox] [llength [dict get $p straps]]
} -result {{{0.500 1.600 {IN N1}} {4.830 7.030 {N1 OUT VSS}} {10.260 10.660 N1}} {{N1 1.140 1.200 10.660 0.340}} {0.000 0.000 3.000 10.660} 6}
test block-3.3 {the tiny block: instances at their rows, labels of every net on metal 4, ports in order} -body {
    set p [plan_of good.tcl]
    list [dict get $p instances] [lmap l [dict get $p labels] {list [lindex $l 0] [lindex $l 1] [lindex $l end]}]
} -result {{{X1 tiny 0.000 2.100 0} {X2 tiny 2.000 2.100 0} {X3 tiny 0.000 7.530 0}} {{IN metal4 1} {OUT metal4 2} {VSS metal4 3} {N1 metal4 0}}}
test block-3.4 {each strap ends on its own track: X1's and X3's straps} -body {
    lmap s [dict get [plan_of good.tcl] straps] {
        if {[lindex $s 0] ne "X1" && [lindex $s 0] ne "X3"} continue
        set s
    }
} -result {{X1 A IN 0 0.500 0.500 2.430} {X1 Z N1 1 0.500 4.030 5.230} {X3 A VSS 1 0.500 6.230 7.860} {X3 Z N1 2 0.500 9.460 10.660}}

# A flipped row: its cells mirrored in y, so that A of X1 and X2 goes up into band 1 with A of X3,
# and Z down into band 0; X1's origin stands at the top of its row (2.1 + 2.23 um).
test block-3.5 {a flipped row sends its cells' bottom pins into the band above} -body {
    set p [plan_of flip.tcl]
    list [lmap c [dict get $p bands] {lindex $c 2}] [lindex [dict get $p instances] 0]
} -result {{{N1 OUT} {IN N1 VSS} N1} {X1 tiny 0.000 4.330 1}}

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
} -result {{metal1 0.360 1.400 0.440 1.660} {metal3 0.370 0.500 0.430 1.730} {metal1 0.360 3.400 0.440 3.660} {metal3 0.370 2.500 0.430 3.730}}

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
    list $net [expr {$y1 < 2.1 && $y2 > 9.76}] $via3 $metal4
} -result {N1 1 3 6}

# A via 3 stands 0.16 um either side of its track's middle, its metal 4 0.005 um more: on a track
# narrowed to metal 4's least width (0.30 um), it comes 0.285 um from the next track, under metal 4's
# spacing (0.30 um), at every place along its pin.
test block-3.8 {a strap whose via 3 would come nearer than the spacing to another net's track fails, naming its pin} -body {
    danis::block::load [file join $bcases good.tcl] [file join $bcases top.spice] \
        [file join $cells mag] [file join $cells spice] {track 0.30}
} -returnCodes error -match glob -result {*no place for a via and strap on pin A of X1 (net IN)*}

# tiny's 0.77 um inside holds no side of tracks: laid inward all the same, band 0's nets get none.
test block-3.9 {a band laid where the rows have no room for it leaves its nets without a track and fails} -body {
    set place [danis::block::read_place [file join $bcases good.tcl]]
    set subckt [danis::block::read_subckt [file join $bcases top.spice] top]
    set mag [danis::block::read_mag [file join $cells mag tiny.mag]]
    set pins [danis::block::read_pins [file join $cells spice tiny.spice] tiny]
    set r [danis::block::rules]
    set rows [danis::block::place_rows $subckt $place [dict create tiny [dict create pins $pins mag $mag]]]
    lassign [danis::block::sides_of $rows [danis::block::pins_of $subckt $rows] $r] sides depth
    danis::block::place_bands $rows $sides $depth {} VSS $r
} -returnCodes error -match glob -result {*net IN has no track: the 2 tracks of band 0 (IN, N1) need 1.100 um*}
test block-3.10 {a rule that the table does not hold fails} -body {
    plan_of good.tcl
    danis::block::rules {via9 0.2}
} -returnCodes error -result {danis: no rule via9}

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
