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

# The choice: least area, then fewest kit instances, then least depth; unequal values in both orders.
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

test size-2.3 {at equal area the fewer kit instances win over the lesser depth, in either order} {
    set a {area 10.0 instances 8 n 2}
    set b {area 10.0 instances 6 n 3}
    list [danis::size::better $a $b] [danis::size::better $b $a]
} {0 1}
test size-2.4 {a member's kit instances are depth x fingers x copies, in either order} {
    set a {area 10.0 params {n 2 f 2 copies 2}}
    set b {area 10.0 params {n 3 f 1 copies 2}}
    list [danis::size::instances $a] [danis::size::instances $b] [danis::size::better $a $b] \
        [danis::size::better $b $a]
} {8 6 0 1}
test size-2.5 {areas 1e-12 um2 apart are equal, and the kit instances decide} {
    set a {area 10.0 instances 8 n 1}
    set b {area 10.000000000001 instances 6 n 1}
    list [danis::size::better $a $b] [danis::size::better $b $a]
} {0 1}
test size-2.6 {at equal area and instances the lesser depth wins, in either order} {
    set a {area 10.0 instances 8 n 4}
    set b {area 10.0 instances 8 n 2}
    list [danis::size::better $a $b] [danis::size::better $b $a]
} {0 1}
test size-2.7 {the candidates are ordered by area, then kit instances, whatever their first order} {
    set a {area 10.0 instances 8 n 2 name a}
    set b {area 10.0 instances 6 n 3 name b}
    set c {area 9.0 instances 12 n 4 name c}
    list [lmap x [lsort -command danis::size::compare [list $a $b $c]] {dict get $x name}] \
        [lmap x [lsort -command danis::size::compare [list $c $b $a]] {dict get $x name}]
} {{c b a} {c b a}}
# Hand count: a reference of 3 x 2 = 6 instances and its 1:2 mirror of twice its devices, 12.
test size-2.8 {a group's kit instances are summed over its members} -body {
    set members [danis::size::resolve {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5} pin {w 1 n 3 lunit 0.15 f 1 copies 2}}}
        {mir {device nfet_01v8 kind mirror of ref ratio 2 vds {0.3 1.5} pin {f 1}}}
    }]
    set cands [danis::size::group_candidates $members]
    list [llength $cands] [dict get [lindex $cands 0] instances]
} -result {1 18}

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
    unmet {-device nfet_01v8 -current 1u -vds 0.3:1.5 -rout 100G} {no candidate meets rout_min = 1e+11 Ohm; the nearest, stk_n_}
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

# The report counts each source's kit instances and their sum.
test size-7.2 {the report gives each source's kit instances and their sum} -body {
    set r [danis::size::size [danis::size::resolve {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5} current_tol_pct 30
            pin {w 1 n 3 lunit 0.15 f 1 copies 2}}}
        {mir {device nfet_01v8 kind mirror of ref ratio 2 vds {0.3 1.5} current_tol_pct 30 pin {f 1}}}
    }]]
    set md [dict get [danis::sizeout::report $r test] md]
    set counts {}
    foreach line [split $md \n] {
        if {[regexp {^\| (ref|mir) \| nfet_01v8 \|} $line]} {
            lappend counts [string trim [lindex [split $line |] 11]]
        }
    }
    list $counts [string match "*dummies left out: 18 in all.*" $md]
} -result {{6 12} 1}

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

# Mismatch runs against the predicted sigma: the sized source's own mirror (its stack on the diode
# of its reference), 200 samples at its own current, tt with mismatch, 27 C, against the prediction
# of the Pelgrom fit, within 25 % of the simulated sigma. tools/sigma_check.tcl prints the same three
# side by side.
source [file join $::root tools sigma_check.tcl]

# Issue 7, case 4: src_slow (pfet_01v8, 4 x 1 um, 8 x Wmin) at its own 20 nA.
test size-9.1 {the predicted sigma of src_slow against 200 mismatch samples at its own 20 nA} -body {
    set ::danis::spice::rundir [scratch size-mismatch-slow]
    lassign [danis::sigmacheck::compare src_slow [danis::size::parse -name src_slow -device pfet_01v8 \
        -current 20n -vds 0.7:1.8 -rout 0.5G -sigma 4 -lunit 1 -pin {n 4}] [exec nproc]] \
        name cell predicted simulated
    expr {abs($predicted - $simulated) / $simulated < 0.25}
} -result 1

# Issue 9, item 2: a second point, a 0.15 um nfet_01v8 mirror at its own 1 uA.
test size-9.2 {the predicted sigma of a 0.15 um nfet_01v8 source against 200 samples at its own 1 uA} -body {
    set ::danis::spice::rundir [scratch size-mismatch-n015]
    lassign [danis::sigmacheck::compare n015 [danis::size::parse -name n015 -device nfet_01v8 \
        -current 1u -vds 0.3:1.5 -sigma 5 -lunit 0.15] [exec nproc]] name cell predicted simulated
    expr {abs($predicted - $simulated) / $simulated < 0.25}
} -result 1

# Issue 9, item 5: a source of 0.5 % at 20 nA on pfet_01v8 1 um is sized (copies up to 32), and its
# prediction holds against 200 samples of its own mirror.
test size-9.3 {a 0.5 % pfet_01v8 source at 20 nA is sized, and its sigma holds against 200 samples} -body {
    set ::danis::spice::rundir [scratch size-mismatch-p05]
    lassign [danis::sigmacheck::compare src_match [danis::size::parse -name src_match -device pfet_01v8 \
        -current 20n -vds 0.7:1.8 -sigma 0.5 -lunit 1] [exec nproc]] name cell predicted simulated
    list [expr {$predicted <= 0.5}] [expr {abs($predicted - $simulated) / $simulated < 0.25}]
} -result {1 1}

# Issue 9, item 1: a mirror shares its reference's unit stack, and its ratio is a ratio of whole
# devices (fingers x copies).
proc size_specs {specs} {
    return [danis::size::size [danis::size::resolve $specs]]
}
proc unit_of {e} {
    set p [dict get $e params]
    return [list [dict get $p device] [dict get $p lunit] [dict get $p w] [dict get $p n]]
}
proc devices_of {e} {
    return [expr {[dict get $e params f] * [dict get $e params copies]}]
}
# Predicted against ngspice, the mirror wired to its reference's diode fed with the reference's
# current (danis::sizeout::check): the rows of one source over 10 %.
proc check_over {results name} {
    set over {}
    foreach row [danis::sizeout::check $results [exec nproc]] {
        lassign $row source figure pred got err
        if {$source eq $name && $err > 10} {lappend over "$figure [format %.1f $err] %"}
    }
    return $over
}

# The review's case (R18): a ratio-4 pfet_01v8 mirror of a 250 nA source.
set review {
    {ref {device pfet_01v8 current 250n vds {0.3 1.0} lunit 1}}
    {mir {device pfet_01v8 kind mirror of ref ratio 4 vds {0.3 1.0}}}
}
test size-10.1 {a 1:4 mirror shares its reference's unit stack with four times its devices} -body {
    set r [size_specs $review]
    set ref [lindex $r 0 2]
    set mir [lindex $r 1 2]
    list [expr {[unit_of $ref] eq [unit_of $mir]}] [expr {[devices_of $mir] == 4 * [devices_of $ref]}] \
        [dict get $mir ref]
} -result {1 1 ref}
test size-10.2 {that 1:4 mirror, wired to its reference's diode, within 10 % of ngspice} -body {
    set ::danis::spice::rundir [scratch size-mirror-4]
    set r [size_specs $review]
    list [check_over $r mir] [check_over $r ref]
} -result {{} {}}
set half {
    {ref {device nfet_01v8 current 100n vds {0.3 1.5} lunit 0.15}}
    {mir {device nfet_01v8 kind mirror of ref ratio 0.5 vds {0.3 1.5}}}
}
test size-10.3 {a 1:0.5 mirror: its reference has twice its devices; within 10 % of ngspice} -body {
    set ::danis::spice::rundir [scratch size-mirror-half]
    set r [size_specs $half]
    set ref [lindex $r 0 2]
    set mir [lindex $r 1 2]
    list [expr {[unit_of $ref] eq [unit_of $mir]}] [expr {2 * [devices_of $mir] == [devices_of $ref]}] \
        [check_over $r mir]
} -result {1 1 {}}
# A reference of one device: 3 devices give 1:3, 9.09 % short of 1:3.3 (hand calculation).
test size-10.4 {a ratio of 3.3 that no whole number of devices gives within 9 % fails, naming 3:1} -body {
    size_specs {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5} pin {f 1 copies 1}}}
        {mir {device nfet_01v8 kind mirror of ref ratio 3.3 vds {0.3 1.5} current_tol_pct 9.0}}
    }
} -returnCodes error -match glob -result {*mir: no whole number of devices gives the ratio 3.3 of its reference within current_tol_pct = 9 %; the nearest ratio is 3:1 (3, 9.09 % off)*}
test size-10.5 {just inside, at 9.2 %, the ratio passes and the current bound is what fails} -body {
    size_specs {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5} pin {f 1 copies 1}}}
        {mir {device nfet_01v8 kind mirror of ref ratio 3.3 vds {0.3 1.5} current_tol_pct 9.2}}
    }
} -returnCodes error -match glob -result {*mir: no candidate meets current_tol_pct = 9.2 %*}
test size-10.6 {unpinned, 1:3.3 is met by 10 devices to 3} -body {
    set r [size_specs {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5}}}
        {mir {device nfet_01v8 kind mirror of ref ratio 3.3 vds {0.3 1.5} current_tol_pct 9.0}}
    }]
    list [devices_of [lindex $r 1 2]] [devices_of [lindex $r 0 2]]
} -result {10 3}
test size-10.7 {a mirror's own rout bound forces the reference deeper than its own spec needs} -body {
    set alone [size_specs {{ref {device nfet_01v8 current 100n vds {0.3 1.5} lunit 0.15}}}]
    set pair [size_specs {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5} lunit 0.15}}
        {mir {device nfet_01v8 kind mirror of ref ratio 1 vds {0.3 1.5} rout_min 100meg}}
    }]
    set n0 [dict get [lindex $alone 0 2] params n]
    set n1 [dict get [lindex $pair 0 2] params n]
    list [expr {$n1 > $n0}] [expr {$n1 == [dict get [lindex $pair 1 2] params n]}] \
        [expr {[lindex [dict get [lindex $pair 1 2] worst rout] 1] >= 100e6}]
} -result {1 1 1}
test size-10.8 {a mirror of a mirror takes the chain's ratio and the first source's diode} -body {
    set specs [danis::size::resolve {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5}}}
        {m2 {device nfet_01v8 kind mirror of ref ratio 2 vds {0.3 1.5}}}
        {m3 {device nfet_01v8 kind mirror of m2 ratio 1.5 vds {0.3 1.5}}}
    }]
    set m3 [lindex $specs 2 1]
    list [dict get $m3 ref] [format %.3g [dict get $m3 ratio]] [format %.3g [dict get $m3 current]]
} -result {ref 3 3e-07}
test size-10.9 {a mirror given its current has the ratio of that current to its reference's} -body {
    set specs [danis::size::resolve {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5}}}
        {m {device nfet_01v8 kind mirror of ref current 400n vds {0.3 1.5}}}
    }]
    format %.3g [dict get [lindex $specs 1 1] ratio]
} -result 4
test size-10.10 {a mirror of another device fails} -body {
    danis::size::resolve {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5}}}
        {m {device pfet_01v8 kind mirror of ref ratio 2 vds {0.3 1.5}}}
    }
} -returnCodes error -match glob -result {*m: a mirror has its reference's device (nfet_01v8), not pfet_01v8*}
test size-10.11 {a mirror with both a ratio and a current fails} -body {
    danis::size::resolve {
        {ref {device nfet_01v8 current 100n vds {0.3 1.5}}}
        {m {device nfet_01v8 kind mirror of ref ratio 2 current 200n vds {0.3 1.5}}}
    }
} -returnCodes error -match glob -result {*m: a mirror gives either its ratio or its current*}
test size-10.12 {a mirror that names no reference fails} -body {
    danis::size::resolve {{m {device nfet_01v8 kind mirror ratio 2 vds {0.3 1.5}}}}
} -returnCodes error -match glob -result {*m: a mirror names the source it mirrors (of)*}

# The 4 um unit: a reference and its 1:0.5 mirror on it, each wired to the reference's diode, within
# 10 % of ngspice.
set long {
    {ref {device pfet_01v8 current 200n vds {0.7 1.45} rout_min 500meg lunit 4}}
    {mir {device pfet_01v8 kind mirror of ref ratio 0.5 vds {0.8 1.3} rout_min 1G}}
}
test size-10.14 {a 4 um reference and its 1:0.5 mirror within 10 % of ngspice} -body {
    set ::danis::spice::rundir [scratch size-long]
    set r [size_specs $long]
    list [dict get [lindex $r 0 2] params lunit] [dict get [lindex $r 1 2] params lunit] \
        [check_over $r ref] [check_over $r mir]
} -result {4 4 {} {}}

test size-10.13 {a unit length written 1.0 in one member and 1 in the other is one unit length} -body {
    set r [size_specs {
        {ref {device pfet_01v8 current 250n vds {0.3 1.0} lunit 1.0}}
        {mir {device pfet_01v8 kind mirror of ref ratio 2 vds {0.3 1.0} lunit {0.15 1}}}
    }]
    list [dict get [lindex $r 0 2] params lunit] [dict get [lindex $r 1 2] params lunit]
} -result {1 1}

# Issue 9, item 4: the nearest candidate. The review's case (R21): a 1 uA nfet_01v8_lvt pair. The
# least sigma that any candidate reaches is found here by evaluating every candidate at tt, 27 C;
# a bound 3 % under it names a candidate within 5 % of the bound, and the message says how far it
# reaches. The same search with the candidates in the reverse order names the same one.
set pair {
    {ref {device nfet_01v8_lvt current 1u vds {0.3 1.5}}}
    {mir {device nfet_01v8_lvt kind mirror of ref ratio 1 vds {0.3 1.5} sigma_max_pct 1}}
}
proc least_sigma {specs} {
    set members [lmap x $specs {list [lindex $x 0] [lindex $x 1]}]
    set least ""
    foreach cand [danis::size::group_candidates $members] {
        set ref [dict get $cand members ref params]
        set mir [dict get $cand members mir params]
        if {[catch {danis::fit::vgs_for $ref tt 27 1e-6 diode} vgs]} continue
        set s [danis::size::sigma $mir $ref $vgs]
        if {$least eq "" || $s < $least} {set least $s}
    }
    return $least
}
test size-11.1 {a sigma bound just out of reach names a candidate within 5 % of it} -body {
    set specs [danis::size::resolve $pair]
    set least [least_sigma $specs]
    set bound [expr {0.97 * $least}]
    lset pair 1 1 [dict replace [lindex $pair 1 1] sigma_max_pct $bound]
    catch {size_specs $pair} message
    regexp {reaches ([0-9.e+-]+) % at tt/27, ([0-9.]+) % short of it} $message -> reached short
    list [expr {$reached <= 1.05 * $bound}] [expr {abs($reached - $least) <= 0.001 * $least}] \
        [string match "*no candidate meets sigma_max_pct*the nearest, stk_nlvt_*" $message]
} -result {1 1 1}
test size-11.2 {the nearest is the same with the candidates in the other order} -body {
    set specs [danis::size::resolve $pair]
    set members [lmap x $specs {list [lindex $x 0] [lindex $x 1]}]
    set sp [dict create {*}[concat {*}$members]]
    set cands [danis::size::group_candidates $members]
    catch {danis::size::nearest $cands $sp $members} a
    catch {danis::size::nearest [lreverse $cands] $sp $members} b
    expr {$a eq $b}
} -result 1
# A rout bound just out of reach, the unit pinned so that every candidate can be evaluated here
# at every corner: the test finds the highest worst-corner rout itself, from all of them.
test size-11.3 {a rout bound just out of reach names the candidate of the highest worst-corner rout} -body {
    set base {device nfet_01v8 current 100n vds {0.3 1.5} pin {w 1 n 5 lunit 0.15}}
    set specs [danis::size::resolve [list [list src $base]]]
    set members [lmap x $specs {list [lindex $x 0] [lindex $x 1]}]
    set best 0.0
    foreach cand [danis::size::group_candidates $members] {
        set e [danis::size::evaluate $cand [dict create src [lindex $specs 0 1]] $danis::size::corners]
        if {[llength [dict get $e members]] == 0} continue
        set best [expr {max($best, [lindex [dict get $e members src worst rout] 1])}]
    }
    set bound [expr {1.02 * $best}]
    catch {size_specs [list [list src [dict replace $base rout_min $bound]]]} message
    regexp {reaches ([0-9.e+-]+) Ohm} $message -> reached
    list [expr {$reached >= $bound / 1.05}] [expr {abs($reached - $best) <= 1e-3 * $best}]
} -result {1 1}

# The gate's bound: the largest abs(Vgs) of the reference's diode at its worst corner. amp_pl's
# spec of bor18 (12.5 nA, vds 0.5 to 1.1 V) alone takes a 4 um stack whose diode needs 1.15 V at
# sf, -40 C; a bound 1 % under that takes another stack, which holds it.
set load {device pfet_01v8 current 12.5n vds {0.5 1.1}}
test size-12.1 {a vgs_max just under the free choice's worst abs(Vgs) takes a stack that holds it} -body {
    set free [lindex [size_specs [list [list load $load]]] 0 2]
    set worst [lindex [dict get $free worst vgs] 1]
    set bound [expr {0.99 * $worst}]
    set held [lindex [size_specs [list [list load [dict replace $load vgs_max $bound]]]] 0 2]
    list [expr {[dict get $held params] ne [dict get $free params]}] \
        [expr {[lindex [dict get $held worst vgs] 1] <= $bound}] [expr {[dict get $held area] >= [dict get $free area]}]
} -result {1 1 1}
test size-12.2 {a vgs_max no stack reaches fails, naming the bound} -body {
    size_specs [list [list load [dict replace $load vgs_max 0.3]]]
} -returnCodes error -match glob -result {*source load: no candidate meets vgs_max = 0.3 V*}
test size-12.3 {a garbled vgs_max fails} -body {
    size_specs [list [list load [dict replace $load vgs_max 1.1x]]]
} -returnCodes error -match glob -result {*source load: vgs_max = "1.1x" is not a number*}
test size-12.4 {a vgs_max of 0 fails} -body {
    size_specs [list [list load [dict replace $load vgs_max 0]]]
} -returnCodes error -match glob -result {*source load: vgs_max must be above 0*}
test size-12.5 {the report gives the gate's abs(Vgs) beside its bound} -body {
    set r [size_specs [list [list load [dict replace $load vgs_max 1.1]]]]
    set md [dict get [danis::sizeout::report $r test] md]
    regexp -line {^\| load \| vgs \| <= 1\.1 V \| \S+ mV \| \S+ (m)?V \| \S+ \|$} $md
} -result 1

cleanupTests
