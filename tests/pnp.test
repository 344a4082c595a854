# Tests of the PNP array: its description (danis::pnp), its netlist writer (danis::pnpnet) and its layout
# (danis/magic/pnp.tcl through `danis pnp-layout`, which runs Magic). DRC, LVS and extraction of the
# drawn array are signoff's (signoff run signoff/bor18.toml); these tests hold the description's rules,
# the netlist's instances and the layout's instances and labels.
source [file join [file dirname [info script]] setup.tcl]
package require danis::pnpnet

set design [file join $::root designs bor18 pnp.tcl]
set pcases [file join $::cases pnp]

# The roles of a description's devices, as {inst role col row e} lists.
proc roles {d} {
    lmap dev [danis::pnp::devices $d] {
        list [dict get $dev inst] [dict get $dev role] [dict get $dev col] [dict get $dev row] [dict get $dev e]
    }
}

test pnp-1.1 {bor18's array: pnp_05v5_W0p68L0p68, 2 devices of Q1 at the centre, 16 of Q8, 22 dummies} -body {
    set d [danis::pnp::read $design]
    set devs [roles $d]
    list [dict get $d device] [llength $devs] [danis::pnp::count $d 1] [danis::pnp::count $d 8] \
        [danis::pnp::count $d D] [lsearch -all -inline -index 1 $devs 1]
} -result {pnp_05v5_W0p68L0p68 40 2 16 22 {{Q1_1 1 3 2 E1} {Q1_2 1 4 2 E1}}}
test pnp-1.2 {the grid is read top row first: the first device is the lower left dummy} -body {
    lrange [roles [danis::pnp::read $design]] 7 9
} -result {{D8 D 7 0 B} {D9 D 0 1 B} {Q8_1 8 1 1 E8}}
test pnp-1.3 {two devices of Q1 are named Q1_1 and Q1_2} -body {
    lmap dev [roles [danis::pnp::read [file join $pcases two_q1.tcl]]] {
        if {[lindex $dev 1] ne "1"} continue
        lindex $dev 0
    }
} -result {Q1_1 Q1_2}

# Common centroid: Q1 moved one place off the centre, to either side, fails; the message names both
# centroids, so that the sense of the offset shows.
test pnp-2.1 {Q1 left of the centre is not common-centroid} -body {
    danis::pnp::read [file join $pcases q1_left.tcl]
} -returnCodes error -result "danis: [file join $pcases q1_left.tcl]: the array is not common-centroid:\
    Q1's centroid is at column 2.000, row 3.000 and Q8's at column 3.125, row 3.000"
test pnp-2.2 {Q1 right of the centre is not common-centroid} -body {
    danis::pnp::read [file join $pcases q1_right.tcl]
} -returnCodes error -result "danis: [file join $pcases q1_right.tcl]: the array is not common-centroid:\
    Q1's centroid is at column 4.000, row 3.000 and Q8's at column 2.875, row 3.000"
test pnp-2.4 {bor18's grid with one device of Q1 moved one place right is not common-centroid} -body {
    danis::pnp::read [file join $pcases q1_pair_off.tcl]
} -returnCodes error -result "danis: [file join $pcases q1_pair_off.tcl]: the array is not common-centroid:\
    Q1's centroid is at column 5.000, row 3.000 and Q8's at column 4.438, row 3.000"
test pnp-2.3 {a device on the border fails: a ring of dummies must surround the devices} -body {
    danis::pnp::read [file join $pcases border.tcl]
} -returnCodes error -match glob -result {*row 2, column 5 is on the border and holds "8"*}

foreach {n name pattern} {
    1 ragged      {*rows differ in length: "D 8 8 D" holds 4 places, not 5*}
    2 role        {*unknown role "X"*}
    3 nokit       {*no PNP device "pnp_nokit"*}
    4 current     {*the current "-100e-9" is no positive number*}
    5 no_q1       {*holds no device of role 1*}
    6 garbled     {*missing close-brace*}
    7 unknown_key {*unknown key "colour"*}
    8 two_arrays  {*holds 2 PNP arrays; one is expected*}
} {
    test pnp-3.$n "a bad description fails: $name" -body {
        danis::pnp::read [file join $pcases $name.tcl]
    } -returnCodes error -match glob -result $pattern
}
test pnp-3.11 {the larger kit PNP is not the array's device} -body {
    danis::pnp::check {name a device pnp_05v5_W3p40L3p40 current 1e-7 grid {{D D D} {D 1 D} {D D D}}}
} -returnCodes error -result {no PNP device "pnp_05v5_W3p40L3p40" (devices: pnp_05v5_W0p68L0p68)}
test pnp-3.9 {a missing description file fails} -body {
    danis::pnp::read [file join $pcases nothere.tcl]
} -returnCodes error -match glob -result {*cannot read the PNP array description*}
test pnp-3.10 {a missing key fails} -body {
    danis::pnp::check {name a device pnp_05v5_W0p68L0p68 grid {{D D D} {D 1 D} {D D D}}}
} -returnCodes error -result {the key "current" is missing}

# The netlist: every device its own instance of the kit's subcircuit (collector, base, emitter), no
# mult or m, so that the model's current density is the drawn one (test char-2.1).
test pnp-4.1 {the netlist: 40 instances, 2 on E1, 16 on E8, 22 dummies with emitter on B, no mult} -body {
    set text [danis::pnpnet::subckt [danis::pnp::read $design]]
    set x [regexp -all -inline -line {^X\S+\s+VSS B (\S+)\s+sky130_fd_pr__pnp_05v5_W0p68L0p68$} $text]
    set e [lmap {all net} $x {set net}]
    list [lindex [regexp -inline -line {^\.subckt .*$} $text] 0] [llength $e] \
        [llength [lsearch -all $e E1]] [llength [lsearch -all $e E8]] [llength [lsearch -all $e B]] \
        [regexp -nocase {mult|\sm=} $text]
} -result {{.subckt bor18_pnp E1 E8 B VSS} 40 2 16 22 0}
test pnp-4.2 {danis pnp-netlist writes DIR/NAME.spice} -setup {
    set dir [scratch pnp-netlist]
} -body {
    lassign [run_danis pnp-netlist $design $dir] status out
    list $status [file exists [file join $dir bor18_pnp.spice]]
} -result {0 1}
test pnp-4.3 {danis pnp-netlist of a bad description fails and writes nothing} -setup {
    set dir [scratch pnp-netlist-bad]
} -body {
    lassign [run_danis pnp-netlist [file join $pcases role.tcl] $dir] status out
    list $status [files_in $dir]
} -result {1 {}}

# The dVBE bench runs at the description's design current.
test pnp-4.4 {the dVBE bench's current is the description's} -body {
    set deck [danis::util::read_file [file join $::root designs bor18 benches dvbe.sp]]
    regexp -line {^\.param ie = (\S+)$} $deck -> ie
    list $ie [dict get [danis::pnp::read $design] current]
} -result {100n 100e-9}

# The layout: make bor18 draws build/bor18/mag/bor18_pnp.mag (a missing file fails these tests).
set mag [file join $::root build bor18 mag bor18_pnp.mag]
# The instances of a .mag file: a list of {cell inst x y} from its use and transform lines, in um.
proc mag_uses {path} {
    set out {}
    set factor 0.01
    foreach line [split [danis::util::read_file $path] \n] {
        if {[regexp {^magscale 1 2} $line]} {set factor 0.005}
        if {[regexp {^use (\S+)\s+(\S+)} $line -> cell inst]} {
            set last [list $cell $inst]
        } elseif {[regexp {^transform 1 0 (-?\d+) 0 1 (-?\d+)$} $line -> x y]} {
            lappend out [list {*}$last [format %.2f [expr {$x * $factor}]] [format %.2f [expr {$y * $factor}]]]
        }
    }
    return $out
}
test pnp-5.1 {the layout: 40 instances of the kit's cell, Q1 at the centre on the 3.72 um pitch} -body {
    set uses [mag_uses $mag]
    list [llength $uses] [lsort -unique [lmap u $uses {lindex $u 0}]] [lsearch -inline -index 1 $uses Q1_1] \
        [lsearch -inline -index 1 $uses D22]
} -result {40 sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 {sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 Q1_1 11.16 7.44}\
    {sky130_fd_pr__rf_pnp_05v5_W0p68L0p68 D22 26.04 14.88}}
# flabel lines carry the layer and text; the port line follows.
proc mag_ports {path} {
    set out {}
    set last {}
    foreach line [split [danis::util::read_file $path] \n] {
        if {[regexp {^[fr]label (\S+) .* (\S+)$} $line -> layer text]} {
            set last [list $text $layer]
        } elseif {[regexp {^port (\d+) } $line -> index] && $last ne ""} {
            lappend out [list {*}$last $index]
            set last {}
        }
    }
    return $out
}
test pnp-5.2 {ports E1, E8 and B on metal 3, VSS on metal 1, in that order} -body {
    mag_ports $mag
} -result {{E1 metal3 1} {E8 metal3 2} {B metal3 3} {VSS metal1 4}}
test pnp-5.3 {danis pnp-layout of a bad description fails before Magic and writes nothing} -setup {
    set dir [scratch pnp-layout-bad]
} -body {
    lassign [run_danis pnp-layout [file join $pcases q1_left.tcl] $dir] status out
    list $status [files_in $dir]
} -result {1 {}}

cleanupTests
