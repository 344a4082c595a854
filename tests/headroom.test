# Tests of danis::headroom, the measurement of the headroom bench (designs/bor18/benches/headroom.tcl):
# the knee of a sweep, the sized sources of a subcircuit, and the decks it writes.
source [file join [file dirname [info script]] setup.tcl]
package require danis::headroom

# Hand calculation: a current that is 100 nA from 0.5 V up and falls linearly to 0 at 0 V, sampled
# every 0.1 V. 99 nA, 1 % below the top's 100 nA, lies between 0.4 V (80 nA) and 0.5 V (100 nA):
# 0.4 + (99 - 80) / (100 - 80) x 0.1 = 0.495 V.
set sweep {0.0 0 0.1 20e-9 0.2 40e-9 0.3 60e-9 0.4 80e-9 0.5 100e-9 0.6 100e-9 0.7 100e-9}
test headroom-1.1 {the knee of a sweep, as the hand calculation gives it} -body {
    format %.4f [danis::headroom::knee $sweep]
} -result 0.4950
test headroom-1.2 {the knee does not depend on the points' order, nor on their sign} -body {
    set rev {}
    foreach {v i} $sweep {set rev [linsert $rev 0 [expr {-$v}] [expr {-$i}]]}
    format %.4f [danis::headroom::knee $rev]
} -result 0.4950
test headroom-1.3 {a current still within 1 % of its top at the sweep's bottom fails} -body {
    danis::headroom::knee {0.0 99.5e-9 0.5 100e-9}
} -returnCodes error -match glob -result {*stays within 1.0 % of its top value down to 0.0 V*}
test headroom-1.4 {a garbled point fails} -body {
    danis::headroom::knee {0.0 0 0.5 1e-7x}
} -returnCodes error -match glob -result {*is not two numbers*}
test headroom-1.5 {a single point fails} -body {
    danis::headroom::knee {0.5 1e-7}
} -returnCodes error -match glob -result {*at least two points*}

set records [danis::desc::read_list [file join $::root designs bor18 sizes.tcl]]
test headroom-2.1 {the reference's sized sources, with their D, G and S} -body {
    set text [danis::util::read_file [file join $::root designs bor18 bor18_ref.spice]]
    set s [danis::headroom::sources $text bor18_ref $records]
    list [llength $s] [lindex $s 0] [lsearch -inline -index 1 $s amp_nt]
} -result {14 {XP1 ref_p1 A VG VDD} {XNT amp_nt T VBN VSS}}
test headroom-2.2 {a subcircuit that instances no sized source fails} -body {
    danis::headroom::sources ".subckt t A B\nXR1 A B VSS res_r1\n.ends\n" t $records
} -returnCodes error -result {danis: the subcircuit t instances no sized source}
test headroom-2.3 {a source's instance without four ports fails} -body {
    danis::headroom::sources ".subckt t A B\nXP1 A VG VDD ref_p1\n.ends\n" t $records
} -returnCodes error -match glob -result {*has the ports D G S B and its cell*}
test headroom-3.1 {the probe deck: gate at the op's Vgs, drain following the sweep up to its signed top} -body {
    set deck [danis::headroom::probe_deck h.spice n.spice {{ref_p1 ref_p1 -0.9 -1.45} {amp_nb amp_nb 0.5 0.6}}]
    list [regexp -line {^VG_ref_p1 g_ref_p1 0 -0.9$} $deck] [regexp -line {^X_ref_p1 d_ref_p1 g_ref_p1 0 0 ref_p1$} $deck] \
        [regexp -line {^B_ref_p1 e_ref_p1 0 v = -min\(v\(sweep\), 1.44\)$} $deck] \
        [regexp -line {^B_amp_nb e_amp_nb 0 v = min\(v\(sweep\), 0.6\)$} $deck] \
        [regexp -line {^dc VSWEEP 0 1.45 0.02$} $deck] [regexp -all -line {^dc } $deck]
} -result {1 1 1 1 1 1}

# A sweep file of two sources, tops -0.05 V and 0.03 V: three points of VSWEEP, 0.02 V apart.
set rows {{ref_p1 ref_p1 -0.9 -0.05} {amp_nb amp_nb 0.5 0.03}}
set text " v(sweep) v(d_ref_p1) i(vd_ref_p1) v(d_amp_nb) i(vd_amp_nb)
 0.00 0.00 1e-12 0.00 2e-12
 0.02 -0.02 5e-8 0.02 6e-8
 0.04 -0.04 7e-8 0.02 6e-8
"
test headroom-4.1 {the sweep file: each source's points up to the top of its own range} -body {
    danis::headroom::sweeps $text $rows
} -result {ref_p1 {0.00 1e-12 -0.02 5e-8 -0.04 7e-8} amp_nb {0.00 2e-12 0.02 6e-8}}
test headroom-4.2 {the sweep file: the sources in the other order give the same points} -body {
    set swapped " v(sweep) v(d_amp_nb) i(vd_amp_nb) v(d_ref_p1) i(vd_ref_p1)
 0.00 0.00 2e-12 0.00 1e-12
 0.02 0.02 6e-8 -0.02 5e-8
 0.04 0.02 6e-8 -0.04 7e-8
"
    danis::headroom::sweeps $swapped [lreverse $rows]
} -result {amp_nb {0.00 2e-12 0.02 6e-8} ref_p1 {0.00 1e-12 -0.02 5e-8 -0.04 7e-8}}
test headroom-4.3 {a sweep file with a column missing fails} -body {
    danis::headroom::sweeps " v(sweep) v(d_ref_p1) i(vd_ref_p1)\n 0 0 0\n 0.02 -0.02 5e-8\n" $rows
} -returnCodes error -result {danis: the sweep file has 3 columns, not 5}
test headroom-4.4 {a short line in the sweep file fails} -body {
    danis::headroom::sweeps [string map {"0.04 -0.04 7e-8 0.02 6e-8" "0.04 -0.04 7e-8"} $text] $rows
} -returnCodes error -match glob -result {*has 3 values, not 5*}
test headroom-4.5 {a garbled value in the sweep file fails} -body {
    danis::headroom::sweeps [string map {5e-8 5e-8x} $text] $rows
} -returnCodes error -result {danis: "5e-8x" in the sweep file is not a number}
test headroom-4.6 {an empty sweep fails} -body {
    danis::headroom::sweeps " v(sweep) v(d_ref_p1) i(vd_ref_p1) v(d_amp_nb) i(vd_amp_nb)\n" $rows
} -returnCodes error -result {danis: the sweep file holds 0 points}

# The op deck solves at 1.8 V and ramps VDD down to 1.55 V; its guard solves at 1.8 V once more where
# the guarded vector lies off its range there, and flags a ramp that ends off it. A divider of two
# 1 MOhm resistors puts v(m) at 0.9 V and then 0.775 V.
proc guard_run {guard {probes {M v(m)}}} {
    set dir [scratch headroom-guard]
    danis::util::write_atomic [file join $dir h.spice] "* none\n"
    danis::util::write_atomic [file join $dir n.spice] ".subckt div a m\nR1 a m 1meg\nR2 m 0 1meg\n.ends div\n"
    set deck [danis::headroom::op_deck [file join $dir h.spice] [file join $dir n.spice] "XD vdd m div" "" \
        $probes $guard]
    set deck [string map {"\nop\n" "\nop\nlet const.solves = const.solves + 1\n"
        "\n  op\n" "\n  op\n  let const.solves = const.solves + 1\n"
        "set num_threads = 1" "set num_threads = 1\nlet solves = 0"
        ".endc" "print const.solves\n.endc"} $deck]
    danis::util::write_atomic [file join $dir op.sp] $deck
    set out [exec ngspice -b [file join $dir op.sp] 2>@1]
    regexp -line {^v_M = (\S+)$} $out -> v
    regexp -line {solves = (\S+)$} $out -> n
    list [format %.3f $v] [expr {int($n)}] [regexp -line {^guard_off = 1$} $out]
}
test headroom-5.1 {the op deck's guard: one solve inside the range at 1.8 V, a second outside it} -body {
    list [guard_run {v(m) 0.3 0.9}] [guard_run {v(m) 0.1 0.2}]
} -result {{0.775 1 0} {0.775 2 1}}
test headroom-5.2 {the op deck without a guard holds no second solve and no flag} -body {
    set deck [danis::headroom::op_deck h.spice n.spice "XD vdd m div" "" {M v(m)}]
    list [regexp {reset} $deck] [regexp {guard_off} $deck]
} -result {0 0}
test headroom-5.3 {the guard's flag at 1.55 V, just past its top and just under it} -body {
    list [guard_run {v(m) 0.3 0.774}] [guard_run {v(m) 0.3 0.776}]
} -result {{0.775 2 1} {0.775 2 0}}
test headroom-5.4 {the flag reads the guarded vector, not the last probe} -body {
    list [guard_run {v(m) 0.3 0.774} {M v(m) S v(vdd)}] [guard_run {v(m) 0.3 0.776} {M v(m) S v(vdd)}]
} -result {{0.775 2 1} {0.775 2 0}}
test headroom-5.5 {the op deck reaches 1.55 V by a ramp from 1.8 V and a hold, not by a second op} -body {
    set deck [danis::headroom::op_deck h.spice n.spice "XD vdd m div" "" {M v(m)}]
    list [regexp -all -line {^op$} $deck] [regexp -line {^VDD vdd 0 PWL\(0 1.8 250u 1.55\)$} $deck] \
        [regexp -line {^tran 3.5u 350u$} $deck] [regexp -line {^meas tran p_M find v\(m\) at=350u$} $deck] \
        [regexp {alter|dc vdd} $deck]
} -result {1 1 1 1 0}

cleanupTests
