source [file join [file dirname [info script]] setup.tcl]
package require danis::nodeset

set ncases [file join $::cases nodeset]

# a dict of node and voltage, sorted by node, each value to 6 figures
proc volts {values} {
    lsort -stride 2 -index 0 [dict map {node v} $values {format %.6g $v}]
}

# resistors
test nodeset-1.1 {an xhigh_po line of each width read as {instance a b ohms}, other lines left out} -body {
    danis::nodeset::resistors [join {
        "* a comment"
        "XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 l=10"
        "XR2 b c VSS sky130_fd_pr__res_xhigh_po_0p69 w=0.69 l=12"
        "XR3 c d VSS sky130_fd_pr__res_xhigh_po_1p41 l = 14"
        "XM1 d a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15"
        "R9 a d 1k"
    } \n]
} -result [list [list XR1 a b [danis::ladder::ohms res_xhigh_po_0p35 10]] \
    [list XR2 b c [danis::ladder::ohms res_xhigh_po_0p69 12]] [list XR3 c d [danis::ladder::ohms res_xhigh_po_1p41 14]]]
test nodeset-1.2 {a continuation line is joined to its resistor} -body {
    danis::nodeset::resistors "XR1 a b VSS\n+ sky130_fd_pr__res_xhigh_po_0p69\n+ l=10"
} -result [list [list XR1 a b [danis::ladder::ohms res_xhigh_po_0p69 10]]]
test nodeset-1.3 {a resistor line with no l fails} -body {
    danis::nodeset::resistors "XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35"
} -returnCodes error -result {danis: the resistor line "XR1 a b VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35" has no length}

# chains
test nodeset-2.1 {VDD-a-b-VSS of 1, 1 and 2 MOhm at 1.8 V: a 1.8 x 3/4, b 1.8 x 2/4} -body {
    volts [danis::nodeset::chains {{R1 VDD a 1e6} {R2 a b 1e6} {R3 b VSS 2e6}} {VDD 1.8 VSS 0.0}]
} -result {a 1.35 b 0.9}
test nodeset-2.2 {the same chain in the reverse order of lines} -body {
    volts [danis::nodeset::chains {{R3 VSS b 2e6} {R2 b a 1e6} {R1 a VDD 1e6}} {VDD 1.8 VSS 0.0}]
} -result {a 1.35 b 0.9}
test nodeset-2.3 {a chain with an end not known gets no value} -body {
    danis::nodeset::chains {{R1 VDD a 1e6} {R2 a b 1e6} {R3 b X 2e6}} {VDD 1.8 VSS 0.0}
} -result {}
test nodeset-2.4 {a loop gets no value} -body {
    danis::nodeset::chains {{R1 a b 1e6} {R2 b c 1e6} {R3 c a 2e6}} {VDD 1.8 VSS 0.0}
} -result {}
test nodeset-2.5 {a node with three resistors ends the chains on it; a chain beside them gets its value} -body {
    volts [danis::nodeset::chains {{R1 VDD a 1e6} {R2 a m 1e6} {R3 m b 1e6} {R4 b VSS 1e6} {R5 m c 1e6}
        {R6 c VSS 1e6} {R7 VDD d 1e6} {R8 d VSS 1e6}} {VDD 1.8 VSS 0.0}]
} -result {d 0.9}

# items
test nodeset-3.1 {v(prefix.node) = value, node names lower-cased} -body {
    danis::nodeset::items {VREF 0.6 xl_K0 0.7115031 b 3.00076e-08} xb.
} -result {v(xb.vref) = 0.6 v(xb.xl_k0) = 0.711503 v(xb.b) = 3.00076e-08}
test nodeset-3.2 {no values, no items} -body {
    danis::nodeset::items {} xb.
} -result {}

# table
test nodeset-4.1 {a good table read to a dict of corner, temperature, and node and voltage} -body {
    set t [danis::nodeset::table [file join $ncases table.tcl]]
    lmap {temp values} [dict get $t tt] {list $temp {*}$values}
} -result {{-40 a 0.5 b 1.0} {25 a 0.6 b 0.9} {125 a 1.0 b 0.7}}
foreach {n name pattern} {
    1 no_number     {*tt at 25 C: node b has "0.9V", no number}
    2 twice         {*tt at 25 C given twice}
    3 empty_list    {*tt at 125 C: no list of nodes and voltages}
    4 no_list       {*not a list of points}
    5 empty         {*empty.tcl: no point}
    6 nothere       {*cannot read*nothere.tcl}
} {
    test nodeset-4.2.$n "a garbled table fails: $name" -body {
        danis::nodeset::table [file join $ncases $name.tcl]
    } -returnCodes error -match glob -result $pattern
}
test nodeset-4.3 {a table holding a command other than point fails} -body {
    danis::nodeset::table [file join $ncases other_command.tcl]
} -returnCodes error -match glob -result {*other_command.tcl*}

# at; hand calculation at 50 C, a quarter of the way from 25 to 125 C: a 0.6 + 0.25 x 0.4 = 0.7,
# b 0.9 - 0.25 x 0.2 = 0.85
foreach {n file} {1 table 2 falling} {
    test nodeset-5.$n "between, below and above the temperatures of $file.tcl" -body {
        set t [danis::nodeset::table [file join $ncases $file.tcl]]
        list [volts [danis::nodeset::at $t tt 50]] [volts [danis::nodeset::at $t tt -55]] \
            [volts [danis::nodeset::at $t tt 150]] [volts [danis::nodeset::at $t tt 25]]
    } -result {{a 0.7 b 0.85} {a 0.5 b 1} {a 1 b 0.7} {a 0.6 b 0.9}}
}
test nodeset-5.3 {a node missing at one of the two temperatures is left out} -body {
    volts [danis::nodeset::at {tt {25 {a 0.6 c 1.0} 125 {a 1.0}}} tt 50]
} -result {a 0.7}
test nodeset-5.4 {a corner the table does not hold fails} -body {
    danis::nodeset::at {tt {25 {a 0.6}}} nokit 25
} -returnCodes error -result {danis: the table of nodesets has no corner nokit}

# block; hand calculation: four equal resistors VDD-a-vref-b-VSS with vref at 0.6 V: a halfway from
# 1.8 to 0.6 V, 1.2 V, b halfway from 0.6 to 0 V, 0.3 V
test nodeset-6.1 {a block's named values, chain values and resistors' inner ends, under the prefix} -body {
    danis::nodeset::block [danis::util::read_file [file join $ncases flat.spice]] {tt {27 {vref 0.6 out 1.8}}} tt 27 1.8 xb.
} -result [join {
    {v(xb.a) = 1.2 v(xb.b) = 0.3 v(xb.vref) = 0.6 v(xb.out) = 1.8}
    {v(xb.xr1.x0.t1) = 1.8 v(xb.xr1.x0.t2) = 1.2 v(xb.xr2.x0.t1) = 1.2 v(xb.xr2.x0.t2) = 0.6}
    {v(xb.xr3.x0.t1) = 0.6 v(xb.xr3.x0.t2) = 0.3 v(xb.xr4.x0.t1) = 0.3 v(xb.xr4.x0.t2) = 0}
}]

cleanupTests
