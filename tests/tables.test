# Tests of danis::tables, the layout tables, against hand counts and the model card, with the
# extracted netlists of `make tables` (build/extracted) and the tables in build/tables.
source [file join [file dirname [info script]] setup.tcl]
package require danis::tables

set ::danis::tables::library [file join $::root designs stacks cells.tcl]
set ::danis::tables::extractdir [file join $::root build extracted]

proc pct {a b} {expr {100.0 * abs($a - $b) / abs($b)}}

# The tables' row of a cell, as a dict.
proc row_of {cell} {
    set t [danis::table::read [file join $::root build tables layout_tables.tsv] {cell device topology}]
    foreach row [dict get $t rows] {
        if {[lindex $row 0] eq $cell} {
            set d {}
            foreach c [dict get $t columns] v $row {dict set d $c $v}
            return $d
        }
    }
    error "no row for $cell"
}

# Hand count of G's wiring in stk_n_a_n2_f1_w6 (W 2.52 um, L 0.15 um), from the generator's rules and
# the tech file's coefficients (poly 106.13 aF/um2 and 55.27 aF/um; li 36.99 and 40.70; metal 1
# 25.78 and 40.57). Poly off the diffusion: two end caps 0.15 x 0.13, two rises to the bar 0.15 x 0.19,
# the bar 0.51 x 0.33: 0.2643 um2; its edges 0.82 + 0.76 + 1.38 = 2.96 um: 191.7 aF. Local
# interconnect off the poly: 0.17 x 0.42 = 0.0714 um2 and 1.01 um of edge: 2.6 + 41.1 aF. The metal 1
# pad 0.29 x 0.29: 2.2 aF and 1.16 um of edge, 47.1 aF. In all 284.7 aF, each to the substrate (B).
set hand_g 284.7e-18
test tables-1.1 {in_C against the hand count of G's poly, li1 and met1, within 30 %} -body {
    expr {[pct [dict get [danis::tables::wiring {device nfet_01v8 n 2 w 6}] in_c] $hand_g] < 30}
} -result 1
test tables-1.2 {Cvss against the same hand count (G to B; the uncontacted n1 adds no wiring), within 30 %} -body {
    expr {[pct [dict get [danis::tables::wiring {device nfet_01v8 n 2 w 6}] cvss] $hand_g] < 30}
} -result 1
# Hand count: in stk_n_a_n3_f1_w6 the regions of n1 and n2 are mirror images about the middle gate, so
# their totals are equal and the spread is 0 %.
test tables-1.3 {the spread of two mirror-image nodes against the hand count of 0 %, within 30 % points} -body {
    expr {[dict get [danis::tables::wiring {device nfet_01v8 n 3 w 6}] spread] < 30}
} -result 1
# The card: toxe = 4.148 nm, epsrox = 3.9: Cox = 3.9 x 8.854e-12 / 4.148e-9 = 8.325 fF/um2;
# W L N F = 2.52 x 0.15 x 4 x 1 um2: 12.59 fF.
test tables-1.4 {cgg of a 4-stack against Cox W L N F from the model card, within 30 %} -body {
    set cox [expr {3.9 * 8.854e-12 / 4.148e-9}]
    expr {[pct [dict get [row_of stk_n_a_n4_f1_w6] cgg_f] [expr {$cox * 2.52e-6 * 0.15e-6 * 4}]] < 30}
} -result 1
test tables-1.5 {the minimum device is 1 in every normalised column} -body {
    set r [row_of stk_n_a_n2_f1_w6]
    set min [danis::tables::wiring {device nfet_01v8 n 1 w 1}]
    expr {abs([dict get $r in_c_norm] - [dict get $r in_c_f] / [dict get $min in_c]) < 0.001}
} -result 1

test tables-2.1 {a garbled extracted netlist fails} -body {
    danis::tables::wiring {device nfet_01v8 n 2 w 6} [file join $::cases extracted]
} -returnCodes error -match glob -result {*a capacitor that cannot be read*}
test tables-2.2 {an extracted netlist cut short fails} -body {
    danis::tables::wiring {device nfet_01v8 n 3 w 6} [file join $::cases extracted]
} -returnCodes error -match glob -result {*holds no whole subcircuit*}
test tables-2.3 {a missing extracted netlist fails} -body {
    danis::tables::wiring {device nfet_01v8 n 4 w 6} [file join $::cases extracted]
} -returnCodes error -match glob -result {*is missing*}
test tables-2.4 {a cell not in the library fails} -body {
    danis::tables::wiring {device nfet_01v8 n 5 w 6}
} -returnCodes error -match glob -result {*stk_n_a_n5_f1_w6 is not a cell of the library*}

test tables-3.1 {docs/layout-tables.md is what the current tables give} -body {
    set strip {apply {{t} {join [lsearch -all -inline -not [split $t \n] "*made by `danis tables*"] \n}}}
    set fresh [{*}$strip [danis::util::read_file [file join $::root build tables docs layout-tables.md]]]
    set committed [{*}$strip [danis::util::read_file [file join $::root docs layout-tables.md]]]
    expr {$fresh eq $committed ? "equal" : "differs: run `make tables-report` and commit docs/"}
} -result equal

cleanupTests
