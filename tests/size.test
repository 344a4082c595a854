# Tests of danis::size and `danis size`: specs, the choice among candidates, the record, bad input,
# the area model against the drawn cells, the fits at their own points, and the check in ngspice.
# The tables come from build/char (make char).
source [file join [file dirname [info script]] setup.tcl]
package require danis::sizeout

set ::danis::fit::chardir [file join $::root build char]

test size-1.1 {numbers with SI suffixes} {
    lmap t {20n 0.5G 1meg 10k 3 1.5e-6} {format %.4g [danis::size::number $t x]}
} {2e-08 5e+08 1e+06 1e+04 3 1.5e-06}
test size-1.2 {a garbled number fails} -body {
    danis::size::number 20x current
} -returnCodes error -match glob -result {*current = "20x" is not a number*}

# The choice: least area, then least depth; unequal values in both orders.
test size-2.1 {the smaller area wins, in either order} {
    set a {area 10.0 params {n 4}}
    set b {area 12.0 params {n 1}}
    list [danis::size::better $a $b] [danis::size::better $b $a]
} {1 0}
test size-2.2 {at equal area the lesser depth wins, in either order} {
    set a {area 10.0 params {n 2}}
    set b {area 10.0 params {n 3}}
    list [danis::size::better $a $b] [danis::size::better $b $a]
} {1 0}

test size-3.1 {a pin is honoured} -body {
    set r [danis::size::size [danis::size::parse -name p -device pfet_01v8 -current 20n -vds 0.7:1.8 \
        -lunit 1 -pin {n 4}]]
    dict get [lindex $r 0 2] params n
} -result 4
test size-3.2 {the chosen stack meets every bound at its worst corner} -body {
    set r [danis::size::size [danis::size::parse -name t -device nfet_01v8 -current 100n -vds 0.3:1.5 \
        -rout 50meg]]
    set e [lindex $r 0 2]
    list [expr {[lindex [dict get $e worst rout] 1] >= 50e6}] \
        [expr {[lindex [dict get $e worst current_err_pct] 1] <= 10}] [llength [dict get $e misses]]
} -result {1 1 0}
test size-3.3 {a mirror takes ratio x the current of the source it mirrors} -body {
    set specs [danis::size::read_specs [file join $::root designs examples sources.tcl]]
    foreach pair $specs {
        lassign $pair name spec
        if {$name eq "mir_half"} {return [format %.4g [dict get $spec current]]}
    }
} -result 5e-08

# Bad input: each fails clearly.
foreach {case options message} {
    device {-device nfet_03v3 -current 1u -vds 0.3:1.5} {unknown device "nfet_03v3"}
    nokit {-device nfet_01v8 -current 1u -vds 0.3:1.5 -kit nokit} {kit "nokit" is not on this machine}
    no_vds {-device nfet_01v8 -current 1u} {has no vds}
    vds_order {-device nfet_01v8 -current 1u -vds 1.5:0.3} {lo < hi}
    pin_key {-device nfet_01v8 -current 1u -vds 0.3:1.5 -pin {m 2}} {pin "m" is not one of}
    option {-device nfet_01v8 -current 1u -vds 0.3:1.5 -gain 40} {unknown size option "-gain"}
    unmet {-device nfet_01v8 -current 1u -vds 0.3:1.5 -rout 100G} {no candidate meets rout_min = 1e+11; the nearest, stk_n_a_}
} {
    test size-4-$case "danis size with $case fails clearly and writes nothing" -setup {
        set out [file join [scratch size-bad] $case]
    } -body {
        lassign [run_danis size -name x {*}$options -out $out] status text
        list $status [string match "*$message*" $text] [file exists $out]
    } -result {1 1 0}
}
test size-4.1 {an unknown key in a spec file fails, naming the source} -body {
    danis::size::read_specs [file join $::cases size unknown_key.tcl]
} -returnCodes error -match glob -result {*source bad: unknown key "gain"*}
test size-4.2 {a mirror of a source not listed before it fails} -body {
    danis::size::read_specs [file join $::cases size mirror_first.tcl]
} -returnCodes error -match glob -result {*mirrors ref, which is not listed before it*}
test size-4.3 {a missing table fails} -setup {
    set saved $::danis::fit::chardir
    set ::danis::fit::chardir [scratch size-notable]
    array unset ::danis::fit::grids
} -body {
    danis::size::size [danis::size::parse -name x -device nfet_01v8 -current 1u -vds 0.3:1.5]
} -cleanup {
    set ::danis::fit::chardir $saved
} -returnCodes error -match glob -result {*is missing*}

# The area model is the generator's own outline: exact against every drawn cell of the library.
test size-5.1 {the area model equals the drawn outline of every library cell} -body {
    set drawn [dict create]
    foreach line [split [danis::util::read_file [file join $::root build stacks layout.log]] \n] {
        if {[regexp {^danis: drew (\S+)\s+(\S+) x\s+(\S+) um$} $line -> name w h]} {
            dict set drawn $name [list $w $h]
        }
    }
    set bad {}
    foreach p [danis::desc::read_list [file join $::root designs stacks cells.tcl]] {
        set name [danis::desc::cellname $p]
        lassign [dict get $drawn $name] w h
        lassign [danis::area::outline $p] mw mh
        if {abs($w - $mw) > 1e-6 || abs($h - $mh) > 1e-6} {
            lappend bad "$name drawn $w x $h, model $mw x $mh"
        }
    }
    set bad
} -result {}
test size-5.2 {the area model refuses a bad description} -body {
    danis::area::outline {device nfet_01v8 n 9 w 6 f 2}
} -returnCodes error -match glob -result {*depth n = "9" is outside 1 to 8*}

# Fits at the points they were fitted to, within their stated error.
test size-6.1 {a least-squares line through exact points, against the hand calculation y = 2x + 1} {
    danis::fit::line {0 1 2 3} {1 3 5 7}
} {2.0 1.0}
test size-6.2 {the square law at its fitted points lies within its stated error} -body {
    set p {device nfet_01v8 n 2 w 6}
    set law [danis::fit::square_law $p tt 27]
    set k0 [expr {[dict get $law K] * (1 + 1.8 * [dict get $law lambda])}]
    set worst 0.0
    foreach v {1.2 1.5 1.8} {
        set i [danis::fit::id $p tt 27 $v 1.8]
        set m [expr {$k0 / 2.0 * ($v - [dict get $law vth]) ** 2}]
        set worst [expr {max($worst, 100.0 * abs($m - $i) / $i)}]
    }
    expr {$worst <= [dict get $law err_pct] + 1e-9}
} -result 1
test size-6.3 {the Pelgrom fit at its fitted rows lies within its stated error} -body {
    set c [danis::fit::pelgrom pfet_01v8 1]
    set t [danis::table::read [file join $::root build char pfet_01v8_l1_matching.tsv] bias]
    set worst 0.0
    foreach row [dict get $t rows] {
        lassign $row w n bias iin samples mean sigma
        if {$sigma > 30} continue
        set p [dict create device pfet_01v8 n $n w $w lunit 1]
        set vgs [danis::fit::vgs_for $p tt 27 $iin diode]
        set area [expr {$w * 0.42 * $n}]
        set model [danis::fit::sigma_pct $c [danis::fit::gm_id $p tt 27 $vgs $vgs] $area $area]
        set worst [expr {max($worst, 100.0 * abs($model - $sigma) / $sigma)}]
    }
    expr {$worst <= [dict get $c err_pct] + 1e-9}
} -result 1

# The record: read back as a cell list, each cell named after its source.
test size-7.1 {the size record reads back as cells named after their sources} -body {
    set dir [scratch size-record]
    set r [danis::size::size [danis::size::parse -name src_a -device nfet_01v8 -current 100n -vds 0.3:1.5]]
    danis::util::write_atomic [file join $dir sizes.tcl] [danis::sizeout::record $r test]
    set cells [danis::desc::read_list [file join $dir sizes.tcl]]
    list [llength $cells] [danis::desc::cellname [lindex $cells 0]] \
        [lindex [split [danis::netlist::subckt [lindex $cells 0]] \n] 2]
} -result {1 src_a {.subckt src_a D G S B}}

# The check: each example's generated subcircuit, simulated in a mirror at its sizing conditions,
# against the prediction: within 10 % (the plan's bound; over it would be a listed miss).
test size-8.1 {every example source's figures in ngspice within 10 % of the prediction} -body {
    set ::danis::spice::rundir [scratch size-check]
    set r [danis::size::size [danis::size::read_specs [file join $::root designs examples sources.tcl]]]
    set over {}
    foreach row [danis::sizeout::check $r [exec nproc]] {
        lassign $row name figure pred got err
        if {$err > 10} {lappend over "$name $figure [format %.1f $err] %"}
    }
    set over
} -result {}

# Issue 7, case 4: one sized mirror's predicted sigma against a separate mismatch run at its own
# current (200 mirrors of its stack in one deck, tt with mismatch), within 25 % of the simulated sigma.
test size-9.1 {the predicted sigma of src_slow against 200 mismatch samples at its own 20 nA} -body {
    set ::danis::spice::rundir [scratch size-mismatch]
    set specs [danis::size::read_specs [file join $::root designs examples sources.tcl]]
    set e [danis::size::size_one {*}[lindex $specs 0]]
    set p [dict get $e params]
    set job [danis::char::deck_match [dict get $p device] [dict get $p lunit] [dict get $p w] \
        [dict get $p n] [dict get [lindex $specs 0 1] current]]
    set sim [danis::char::match_figures [danis::spice::run [dict get $job deck] -name mismatch \
        -expect [dict get $job expect]]]
    set simulated [dict get $sim strong sigma_pct]
    expr {abs([dict get $e sigma] - $simulated) / $simulated < 0.25}
} -result 1

cleanupTests
