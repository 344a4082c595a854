# Tests of the resistors: their description (danis::res), netlist writer (danis::resnet) and layout
# (danis/magic/res.tcl through `danis res-layout`, which runs Magic). DRC, LVS and extraction of the
# drawn resistors are signoff's (signoff run signoff/bor18.toml).
source [file join [file dirname [info script]] setup.tcl]
package require danis::resnet

set design [file join $::root designs bor18 res.tcl]
set rcases [file join $::cases res]

test res-1.1 {bor18's resistors: eight, their devices and segments} -body {
    lmap d [danis::res::read_list $design] {list [dict get $d name] [dict get $d device] [dict get $d segments] [dict get $d l]}
} -result {{res_r1 res_xhigh_po_1p41 10 40.0} {res_r2ah res_xhigh_po_0p35 6 39.45} {res_r2al res_xhigh_po_0p35 14 39.45} {res_r2b res_xhigh_po_0p35 20 39.45} {res_r3 res_xhigh_po_0p35 20 36.35} {res_rdh res_xhigh_po_0p35 12 40} {res_rdl res_xhigh_po_0p35 9 40} {res_rdf res_xhigh_po_0p35 17 40}}
test res-1.2 {the least length, 2.16 um, is accepted} -body {
    dict get [lindex [danis::res::read_list [file join $rcases least.tcl]] 0] l
} -result 2.16
foreach {n name pattern} {
    1 nokit       {*no resistor device "res_nokit"*}
    2 segments0   {*segments = "0" is not a whole number from 1 to 64*}
    3 segments65  {*segments = "65" is not a whole number from 1 to 64*}
    4 short       {*l = "2.155" is no length of at least 2.16 um*}
    5 offgrid     {*off the 5 nm grid*}
    6 twice       {*resistor r is listed twice*}
    7 unknown_key {*unknown key "colour"*}
    8 missing_key {*the key "l" is missing*}
    9 garbled     {*missing close-brace*}
    10 empty      {*lists no resistor*}
} {
    test res-2.$n "a bad resistor list fails: $name" -body {
        danis::res::read_list [file join $rcases $name.tcl]
    } -returnCodes error -match glob -result $pattern
}
test res-2.11 {a missing resistor list fails} -body {
    danis::res::read_list [file join $rcases nothere.tcl]
} -returnCodes error -match glob -result {*cannot read the resistor list*}

# The netlist: each segment its own instance, in series from P to M, substrate on VSS.
test res-3.1 {the netlist of res_r1: ten segments in series, P to M, l as described} -body {
    set text [danis::resnet::subckt [lindex [danis::res::read_list $design] 0]]
    set x [regexp -all -inline -line {^XR(\d+) (\S+) (\S+) VSS sky130_fd_pr__res_xhigh_po_1p41 l=40.0$} $text]
    set chain {}
    foreach {all k a b} $x {lappend chain $a $b}
    list [lindex [regexp -inline -line {^\.subckt .*$} $text] 0] [expr {[llength $x] / 4}] \
        [lindex $chain 0] [lindex $chain end] [lrange $chain 1 2]
} -result {{.subckt res_r1 P M VSS} 10 P M {n1 n1}}
test res-3.2 {danis res-netlist of a bad list fails and writes nothing} -setup {
    set dir [scratch res-netlist-bad]
} -body {
    lassign [run_danis res-netlist [file join $rcases nokit.tcl] $dir] status out
    list $status [files_in $dir]
} -result {1 {}}

# The layout. Hand calculation of the drawn size of r_odd (three 1.41 um segments of l = 10 um):
# width 2 x (1.41 + 0.48) + 1.41 = 5.19 um; height: the body 10 - 0.16 = 9.84 um, a 2.16 um head at
# each end, then 0.60 um to the tap and its 0.41 um: 9.84 + 4.32 + 1.01 = 15.17 um.
proc mag_ports {path} {
    set out {}
    set last {}
    foreach line [split [danis::util::read_file $path] \n] {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 text]
                || [regexp {^flabel (\S+) \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 text]} {
            set last [list $text $layer [expr {($y1 + $y2) / 2 > 0 ? "up" : "down"}]]
        } elseif {[regexp {^port (\d+) } $line -> index] && $last ne ""} {
            lappend out [list {*}$last $index]
            set last {}
        }
    }
    return $out
}
set ldir [scratch res-layout]
test res-4.1 {r_odd is drawn at the hand calculation's size} -body {
    lassign [run_danis res-layout [file join $rcases odd.tcl] $ldir] status out
    regexp {drew r_odd\s+(\S+) x\s+(\S+) um} $out -> w h
    list $status $w $h
} -result {0 5.190 15.170}
test res-4.2 {r_odd's ports: P at the bottom, M at the top (three segments), VSS on the tap} -body {
    mag_ports [file join $ldir mag r_odd.mag]
} -result {{P metal1 down 1} {M metal1 up 2} {VSS metal1 down 3}}
test res-4.3 {res_r2b (20 segments) ends at the bottom: P and M both down} -body {
    lrange [mag_ports [file join $::root build bor18 mag res_r2b.mag]] 0 1
} -result {{P metal1 down 1} {M metal1 down 2}}
test res-4.4 {danis res-layout of a bad list fails before Magic and writes nothing} -setup {
    set dir [scratch res-layout-bad]
} -body {
    lassign [run_danis res-layout [file join $rcases segments0.tcl] $dir] status out
    list $status [files_in $dir]
} -result {1 {}}

cleanupTests
