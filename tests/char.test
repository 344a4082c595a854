# Tests of the characterisation (danis::char) and its tables in build/char, which `make char` writes
# before the tests run. Each kind of figure is compared once with a deck written apart (tests/cases/char)
# or with a hand calculation; the kit facts of the plan's section 4.2 are pinned; bad input must fail.
source [file join [file dirname [info script]] setup.tcl]

set chardir [file join $::root build char]

# A figure of build/char: table is figures, bench or matching; match is a dict of column -> value.
proc table_value {file column match} {
    set t [danis::table::read [file join $::chardir $file] {process bias}]
    set columns [dict get $t columns]
    foreach row [dict get $t rows] {
        set ok 1
        dict for {key want} $match {
            if {[lindex $row [lsearch -exact $columns $key]] != $want} {
                set ok 0
                break
            }
        }
        if {$ok} {
            return [lindex $row [lsearch -exact $columns $column]]
        }
    }
    error "no row of $file matches $match"
}

# Mean abs(Id) of a stack at abs(Vgs) = vgs over abs(Vds) from lo to hi, from the grid at tt 27 C.
proc grid_mean {file stack vgs lo hi} {
    set t [danis::table::read [file join $::chardir $file] {process}]
    set columns [dict get $t columns]
    set col [lsearch -exact $columns $stack]
    set values {}
    foreach row [dict get $t rows] {
        lassign $row process temp g d
        if {$process eq "tt" && $temp == 27 && abs($g - $vgs) < 1e-6 && $d >= $lo - 1e-6 && $d <= $hi + 1e-6} {
            lappend values [lindex $row $col]
        }
    }
    if {[llength $values] == 0} {error "no grid points for $stack"}
    set sum 0.0
    foreach v $values {set sum [expr {$sum + $v}]}
    return [expr {$sum / [llength $values]}]
}

proc grid_point {file stack vgs vds} {
    return [grid_mean $file $stack $vgs $vds $vds]
}

proc pct {a b} {
    return [expr {100.0 * abs($a - $b) / abs($b)}]
}

# The decks written apart, run once for all the tests below.
set lib [danis::char::library]
set ::danis::spice::rundir [scratch char-checks]
set istack [table_value nfet_01v8_l0p15_figures.tsv current_a {process tt temp 27 w 6 n 2}]
set decks {}
foreach name {op_stack op_gds op_mirror pnp_mult res_temp op_long} {
    set text [danis::util::read_file [file join $::cases char $name.sp]]
    lappend decks [dict create name $name deck [string map [list @LIB@ $lib @IIN@ $istack] $text]]
}
set results [danis::spice::run_many $decks -j [exec nproc]]
foreach d $decks r $results {
    set check([dict get $d name]) $r
}

test char-1.1 {current and leakage of a 6 x Wmin 4-stack against an .op deck written apart, within 1 %} -body {
    set cur [table_value nfet_01v8_l0p15_figures.tsv current_a {process tt temp 27 w 6 n 4}]
    set leak [table_value nfet_01v8_l0p15_figures.tsv leakage_a {process tt temp 27 w 6 n 4}]
    list [expr {[pct $cur [dict get $check(op_stack) i4_bias]] < 1}] \
        [expr {[pct $leak [dict get $check(op_stack) i4_leak]] < 1}]
} -result {1 1}
test char-1.2 {a 6 x Wmin grid point off the study's bias against ngspice, within 2 %} -body {
    set table [grid_point nfet_01v8_l0p15.tsv w6_n2 0.45 0.6]
    expr {[pct $table [dict get $check(op_stack) i2_point]] < 2}
} -result 1
test char-1.3 {output slope of the minimum device against the model's gds at 1.35 V, within 10 %} -body {
    set slope [table_value nfet_01v8_l0p15_figures.tsv slope_s {process tt temp 27 w 1 n 1}]
    expr {[pct $slope [dict get $check(op_gds) gds]] < 10}
} -result 1
# Hand calculation: the 10 fF load falls from 1.8 V to 0.9 V (dV = 0.9 V) on the stack's mean current
# at abs(Vgs) = 1.8 V over abs(Vds) 0.9 to 1.8 V, from the grid: t = C dV / I.
test char-1.4 {pulse delay of a 2-stack against C dV / I, within 30 %} -body {
    set i [grid_mean nfet_01v8_l0p15.tsv w1_n2 1.8 0.9 1.8]
    set hand [expr {10e-15 * 0.9 / $i}]
    set delay [table_value nfet_01v8_l0p15_bench.tsv delay_s {w 1 n 2}]
    expr {[pct $delay $hand] < 30}
} -result 1
test char-1.5 {mirror matching of a 2-stack against an .op of the mirror written apart, within 0.1 % points} -body {
    set table [table_value nfet_01v8_l0p15_bench.tsv matching_pct {w 6 n 2}]
    set iout [dict get $check(op_mirror) iout]
    set op [expr {100.0 * (1.0 - abs($iout - $istack) / $istack)}]
    expr {abs($table - $op) < 0.1}
} -result 1
test char-1.7 {current and slope of a 4 um 2-stack of 32 x Wmin against an .op deck written apart, within 1 %} -body {
    set cur [table_value pfet_01v8_l4_figures.tsv current_a {process tt temp 27 w 32 n 2}]
    set slope [table_value pfet_01v8_l4_figures.tsv slope_s {process tt temp 27 w 32 n 2}]
    set r $check(op_long)
    set hand [expr {([dict get $r i_top] - [dict get $r i_bias]) / 0.9}]
    list [expr {[pct $cur [dict get $r i_bias]] < 1}] [expr {[pct $slope $hand] < 1}]
} -result {1 1}
test char-1.6 {the mirror's gate sits at the study's bias, 0.9 V, when fed with the stack's own current} -body {
    expr {abs([dict get $check(op_mirror) vg] - 0.9) < 0.001}
} -result 1

# Kit facts (the plan's section 4.2).
# kT/q ln 8 = 53.8 mV at 27 C; the model's emission coefficient puts its dVBE a few mV above that
# (56.7 mV when this test was written), so the test allows 10 %.
test char-2.1 {the PNP ignores mult: mult=8 gives no dVBE; eight instances give kT/q ln 8} -body {
    set vt [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    list [expr {abs([dict get $check(pnp_mult) dvbe_mult]) < 0.001}] \
        [expr {[pct [dict get $check(pnp_mult) dvbe_eight] [expr {$vt * log(8)}]] < 10}]
} -result {1 1}
# The card's body coefficients (tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 /K, tc2 = 2.7e-6 /K2,
# tnom 25 C) give R(T)/R(27 C) = 0.784 at 125 C and 1.178 at -40 C; ngspice keeps R flat.
test char-2.2 {res_xhigh_po R(T) follows the card's tc1 and tc2 within 1 %} -body {
    set card {}
    foreach t {-40 125} {
        set dt [expr {$t - 25.0}]
        set d27 2.0
        lappend card [expr {(1 - 2.47e-3 * $dt + 2.7e-6 * $dt ** 2) / (1 - 2.47e-3 * $d27 + 2.7e-6 * $d27 ** 2)}]
    }
    set r $check(res_temp)
    set sim [list [expr {[dict get $r r_m40] / [dict get $r r_27]}] [expr {[dict get $r r_125] / [dict get $r r_27]}]]
    list [expr {[pct [lindex $sim 0] [lindex $card 0]] < 1}] [expr {[pct [lindex $sim 1] [lindex $card 1]] < 1}]
} -result {1 1}

# The tables' shape: every device and unit length, each table saying how it was made.
test char-3.1 {four tables a device and unit length, each naming its command and commit} -body {
    set missing {}
    foreach device {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
        foreach lunit [dict get $::danis::desc::lunits $device] {
            foreach kind {"" _figures _bench _matching} {
                set path [file join $::chardir ${device}_[danis::char::ltag $lunit]$kind.tsv]
                set t [danis::table::read $path {process bias}]
                if {![string match "made by `danis char*` at commit *" [lindex [dict get $t comments] 1]]} {
                    lappend missing $path
                }
            }
        }
    }
    set missing
} -result {}
test char-3.2 {figures at every process and temperature, normalised to the minimum device} -body {
    set t [danis::table::read [file join $::chardir nfet_01v8_l0p15_figures.tsv] process]
    set keys {}
    foreach row [dict get $t rows] {
        lassign $row process temp w n
        dict set keys "$process $temp" 1
        if {$w == 1 && $n == 1 && [lrange $row 7 9] ne {1 1 1}} {
            error "the minimum device is not 1 at $process $temp: $row"
        }
    }
    llength [dict keys $keys]
} -result 15

# The wide fingers are on the 1 and 4 um units of nfet_01v8 and pfet_01v8 only, each at every depth,
# with a dummy of each width in the diffusion table.
test char-3.3 {24 and 32 x Wmin on the long units, and on no other} -body {
    set out {}
    foreach device {nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
        foreach lunit [dict get $::danis::desc::lunits $device] {
            set tag ${device}_[danis::char::ltag $lunit]
            set grid [dict get [danis::table::read [file join $::chardir $tag.tsv] process] columns]
            set dummies [dict get [danis::table::read [file join $::chardir ${tag}_diffusion.tsv] process] columns]
            set wide [llength [lsearch -all -regexp $grid {^w(24|32)_n[1-8]$}]]
            set wide_dummies [llength [lsearch -all -regexp $dummies {^dummy_w(24|32)$}]]
            if {$wide > 0} {lappend out "$tag $wide $wide_dummies"}
        }
    }
    set out
} -result {{nfet_01v8_l1 16 2} {nfet_01v8_l4 16 2} {pfet_01v8_l1 16 2} {pfet_01v8_l4 16 2}}

# Hand calculation: {1 2 3 4} has mean 2.5 and sample sigma sqrt(5/3) = 1.2910.
test char-4.1 {mean and sample sigma} -body {
    lmap v [danis::char::stats {1 2 3 4}] {format %.4f $v}
} -result {2.5000 1.2910}
test char-4.2 {the same values in the other order} -body {
    lmap v [danis::char::stats {4 3 2 1}] {format %.4f $v}
} -result {2.5000 1.2910}
test char-4.3 {one value has no sigma} -body {
    danis::char::stats {1}
} -returnCodes error -match glob -result {*at least two values*}
# Issue 9, item 2: matching is sigma over the mean. Hand calculation: ratios 1.9 and 2.1 have mean 2.0
# and sample sigma sqrt(2 x 0.1^2 / 1) = 0.14142; over the mean, 7.07 % (in % of 1 it would be 14.14 %).
test char-4.5 {the matching figure is the sample sigma over the mean} -body {
    format %.2f [danis::char::sigma_over_mean_pct {1.9 2.1}]
} -result 7.07
test char-4.6 {the same ratios in the other order} -body {
    format %.2f [danis::char::sigma_over_mean_pct {2.1 1.9}]
} -result 7.07
test char-4.7 {a single sample has no sigma over the mean} -body {
    danis::char::sigma_over_mean_pct {1.0}
} -returnCodes error -match glob -result {*at least two values, got 1*}
test char-4.8 {an empty list has no sigma over the mean} -body {
    danis::char::sigma_over_mean_pct {}
} -returnCodes error -match glob -result {*at least two values, got 0*}
test char-4.9 {a mean of 0 has no sigma over it} -body {
    danis::char::sigma_over_mean_pct {-1 1}
} -returnCodes error -match glob -result {*needs a mean above 0*}
test char-4.4 {a zero figure of the minimum device cannot normalise} -body {
    danis::char::ratio 1e-6 0
} -returnCodes error -match glob -result {*nothing can be normalised*}

# Bad input: a clear error, and no folder or file made.
foreach {case options message} {
    unknown_device {-devices nfet_03v3} {unknown device "nfet_03v3"}
    nokit {-kit nokit} {kit "nokit" is not on this machine}
    depth9 {-depths {1 9}} {depth n = "9" is outside 1 to 8}
    width_off_list {-widths {1 5}} {w = "5" x Wmin is not on the characterised list}
    width_past_widest {-widths {1 33}} {w = "33" x Wmin is not on the characterised list of any unit}
    no_minimum {-widths {2 4}} {needs width 1 and depth 1}
    process {-processes {tt xx}} {unknown process corner "xx"}
    option {-temps {27}} {unknown char option "-temps"}
} {
    test char-5-$case "danis char with $case fails and writes nothing" -setup {
        set out [file join [scratch char-bad] $case]
    } -body {
        lassign [run_danis char {*}$options -out $out] status text
        list $status [string match "*$message*" $text] [file exists $out]
    } -result {1 1 0}
}

# Tables: a garbled or truncated one fails, naming the file and what is wrong.
test char-6.1 {a good table reads} -body {
    dict get [danis::table::read [file join $::cases tables good.tsv] name] rows
} -result {{alpha 1.5} {beta 2}}
test char-6.2 {a table cut short} -body {
    danis::table::read [file join $::cases tables truncated.tsv] name
} -returnCodes error -match glob -result {*truncated.tsv has no end line*}
test char-6.3 {a garbled value} -body {
    danis::table::read [file join $::cases tables garbled.tsv] name
} -returnCodes error -match glob -result {*garbled.tsv line 3: value = "1.5x" is not a number*}
test char-6.4 {fewer rows than the end line counts} -body {
    danis::table::read [file join $::cases tables short.tsv] name
} -returnCodes error -match glob -result {*short.tsv says 2 rows and holds 1*}
test char-6.5 {a row too wide} -body {
    danis::table::read [file join $::cases tables wide.tsv] name
} -returnCodes error -match glob -result {*wide.tsv line 3 has 3 values, not 2*}
test char-6.6 {a missing table} -body {
    danis::table::read [file join $::cases tables none.tsv] name
} -returnCodes error -match glob -result {*none.tsv is missing*}

cleanupTests
