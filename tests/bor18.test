# Tests of bor18's benches (designs/bor18/benches), run in ngspice on netlists of the tests' own, apart
# from signoff: each deck is given the kit's typical models, a temperature and a netlist of its cell,
# and what it prints is held to the row of signoff/bor18.toml that judges it.
source [file join [file dirname [info script]] setup.tcl]
package require danis::pnpcard

set bench [file join $::root designs bor18 benches dvbe.sp]
set config [file join $::root signoff bor18.toml]

# The bounds {min max} of a [[spec]] row of a signoff configuration.
proc row_bounds {path name} {
    set text [danis::util::read_file $path]
    foreach block [split [string map {[[spec]] \x01} $text] \x01] {
        if {[regexp -line "^name = \"$name\"\\s*$" $block]} {
            set lo {}
            set hi {}
            regexp -line {^min = (\S+)\s*$} $block -> lo
            regexp -line {^max = (\S+)\s*$} $block -> hi
            return [list $lo $hi]
        }
    }
    error "no row $name in $path"
}

# Run a bench deck on netlist at temp (C), typical models; return the "name = value" pairs printed,
# a list (a name printed twice is there twice).
proc run_bench {deck netlist temp {extra {}}} {
    global env
    set dir [scratch bor18-[file rootname [file tail $deck]]-[file rootname [file tail $netlist]]-$temp]
    set lines [split [danis::util::read_file $deck] \n]
    set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [join [list [lindex $lines 0] ".lib $lib tt" ".option gmin=1e-18" ".temp $temp" \
        ".param vdd = 1.8" {*}[lmap f [list $netlist {*}$extra] {string cat ".include " [file normalize $f]}] \
        {*}[lrange $lines 1 end]] \n]
    set path [file join $dir run.sp]
    danis::util::write_atomic $path $text
    if {[catch {exec ngspice -b $path 2>@1} out]} {
        error "ngspice failed on $path: $out"
    }
    set pairs {}
    foreach line [split $out \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            lappend pairs $name $value
        }
    }
    return $pairs
}

# The pairs as a log that the post script reads, in a scratch file.
proc bench_log {pairs} {
    set path [file join [scratch bor18-log] run.log]
    danis::util::write_atomic $path [join [lmap {n v} $pairs {string cat "$n = $v"}] \n]\n
    return $path
}

# dvbe_card_err_pct of a log, as the dVBE bench's post script computes it.
proc card_err {log} {
    danis::pnpcard::post $log [file join $::root designs bor18 pnp.tcl]
}

# The array's netlist of make bor18 with the instance inst left out, in a scratch file.
proc without {inst} {
    set lines [split [danis::util::read_file [file join $::root build bor18 spice bor18_pnp.spice]] \n]
    set kept [lsearch -all -inline -not -regexp $lines "^X$inst\\s"]
    if {[llength $kept] != [llength $lines] - 1} {
        error "no instance $inst in the array's netlist"
    }
    set path [file join [scratch bor18-without-$inst] bor18_pnp.spice]
    danis::util::write_atomic $path [join $kept \n]
    return $path
}

# The values printed under name.
proc values {pairs name} {
    set out {}
    foreach {n v} $pairs {
        if {$n eq $name} {lappend out $v}
    }
    return $out
}

test bor18-1.1 {the row dvbe_err_pct is -3 to 3 %} -body {
    row_bounds $config dvbe_err_pct
} -result {-3 3}

# The model's trap: Q8 as one instance with mult=8. Both printed values (100 nA and 1 uA) lie near
# -100 %, far outside the row.
test bor18-1.2 {a netlist with Q8 as one instance of mult=8 fails the row at both currents} -body {
    lassign [row_bounds $config dvbe_err_pct] lo hi
    set errs [values [run_bench $bench [file join $::cases bor18 pnp_mult.spice] 27] dvbe_err_pct]
    list [llength $errs] [lmap e $errs {expr {$e < $lo || $e > $hi}}] [lmap e $errs {expr {$e < -90}}]
} -result {2 {1 1} {1 1}}

# The same deck on the array's own schematic (make bor18): at 125 C the bench reads its temperature and
# prints 125; dVBE lies above (kT/q) ln 8 = 34.31 mV x 2.079 = 71.35 mV by more than the row's 3 %
# (the card's NF alone is 2 % of it there), and within the row dvbe_card_err_pct of the card's value.
test bor18-1.3 {the array's schematic at 125 C: over dvbe_err_pct, within dvbe_card_err_pct} -body {
    lassign [row_bounds $config dvbe_err_pct] lo hi
    lassign [row_bounds $config dvbe_card_err_pct] clo chi
    set pairs [run_bench $bench [file join $::root build bor18 spice bor18_pnp.spice] 125]
    set errs [values $pairs dvbe_err_pct]
    set dvbe [lindex [values $pairs dvbe_mv] 0]
    set hand [expr {1.380649e-23 / 1.602176634e-19 * 398.15 * log(8) * 1000}]
    set card [card_err [bench_log $pairs]]
    list [values $pairs temp_c] [llength $errs] [lmap e $errs {expr {$e > $hi}}] \
        [expr {abs(100 * ($dvbe - $hand) / $hand - [lindex $errs 0]) < 0.001}] \
        [expr {$card >= $clo && $card <= $chi}]
} -result {125 2 {1 1} 1 1}
test bor18-1.4 {a netlist that is missing fails the run} -body {
    run_bench $bench [file join $::cases bor18 nothere.spice] 27
} -returnCodes error -match glob -result {ngspice failed on *}

test bor18-1.5 {dvbe_card_err_pct is -2 to 2 %} -body {
    row_bounds $config dvbe_card_err_pct
} -result {-2 2}
# One device of Q8 left out: 2 : 15 lowers dVBE by (kT/q) ln (16/15), 3.0 % of it, at every
# temperature. The healthy array lies 1.2 to 1.6 % above the card's value, so the copy reads -1.7 to
# -2.0 %, inside the row: a listed miss (tests/misses).
foreach temp {-40 27 125} {
    test bor18-1.6.$temp "a copy of the array without one device of Q8 fails dvbe_card_err_pct at $temp C" -body {
        lassign [row_bounds $config dvbe_card_err_pct] lo hi
        set e [card_err [bench_log [run_bench $bench [without Q8_16] $temp]]]
        expr {$e < $lo || $e > $hi}
    } -result 1
}
# One device of Q1 left out: 1 : 16 raises dVBE by (kT/q) ln 2, about a third of it.
test bor18-1.7 {a copy of the array without one device of Q1 fails dvbe_card_err_pct} -body {
    lassign [row_bounds $config dvbe_card_err_pct] lo hi
    set e [card_err [bench_log [run_bench $bench [without Q1_2] 27]]]
    list [expr {$e > $hi}] [expr {$e > 30 && $e < 36}]
} -result {1 1}
test bor18-1.8 {a copy of the array that names an instance it does not hold fails} -body {
    without Q8_99
} -returnCodes error -result {no instance Q8_99 in the array's netlist}

# The reference's bench (designs/bor18/benches/ref.sp) on the reference's schematic, tt, 27 C.
set refdeck [file join $::root designs bor18 benches ref.sp]
set refcells [glob -directory [file join $::root build bor18 spice] *.spice]
set refsch [file join $::root designs bor18 bor18_ref.spice]
# vref_reg_mv is VREF at 1.55 V minus VREF at {vdd} (1.8 V here), in mV, from the same run's two
# printed VREFs. iq_ua is the reference's own supply current (the divider that stands in for the trim
# ladder is left out), against a count of its branches at their design currents: the core 200 + 200 +
# 104.3 nA (ref_p3 is 12/23 of ref_p1), the amplifier's bias 26.1 and tail 26.1 (3/23), ref_pu 8.7
# (ref_ps carries nothing once X sits at VDD), and RDY's two comparators 52.2 each (their tails):
# 669.6 nA.
# Within 10 %: a factor of 2, or a branch counted twice or left out of the bench's supply, fails it.
test bor18-2.1 {ref bench: vref_reg_mv is vref155_mv - vref_mv; VREF near 0.6 V; iq within 10 % of the count of its branches} -body {
    set pairs [run_bench $refdeck $refsch 27 $refcells]
    set v18 [values $pairs vref_mv]
    set v155 [values $pairs vref155_mv]
    set reg [values $pairs vref_reg_mv]
    set count [expr {(200 + 200 + 104.3 + 26.1 + 26.1 + 8.7 + 52.2 + 52.2) / 1000.0}]
    list [expr {abs($reg - ($v155 - $v18)) < 1e-3}] [expr {$v18 > 590 && $v18 < 610}] \
        [expr {abs([values $pairs iq_ua] - $count) < 0.1 * $count}]
} -result {1 1 1}

# The comparator's bench (designs/bor18/benches/cmp.sp) on the comparator's schematic, tt, 27 C.
set cmpdeck [file join $::root designs bor18 benches cmp.sp]
set cmpsch [file join $::root designs bor18 bor18_cmp.spice]

# A copy of the comparator's schematic with each line that matches a pattern replaced, in a scratch
# file; a pattern that matches no line is an error.
proc cmp_copy {name edits} {
    set text [danis::util::read_file $::cmpsch]
    foreach {pattern line} $edits {
        if {![regsub -line $pattern $text $line text]} {
            error "no line $pattern in the comparator's schematic"
        }
    }
    set path [file join [scratch bor18-cmp-$name] bor18_cmp.spice]
    danis::util::write_atomic $path $text
    return $path
}

test bor18-3.1 {cmp bench: the deglitch meets deglitch_us, CMPO rises sooner, a 1 us dip leaves CMPO high, RDY forces it low} -body {
    lassign [row_bounds $config deglitch_us] lo
    set pairs [run_bench $cmpdeck $cmpsch 27 $refcells]
    set deglitch [values $pairs deglitch_us]
    list [expr {$deglitch >= $lo && $deglitch < 6}] [expr {[values $pairs rise_us] < $deglitch}] \
        [expr {[values $pairs dip_frac] > 0.9}] [expr {abs([values $pairs offset_mv]) < 10}] \
        [expr {[values $pairs rdy_fall_ns] < 100}]
} -result {1 1 1 1 1}
# Without its capacitor, and with cmp_nd's gate on VDD, DG falls as soon as OA rises (0.72 us).
test bor18-3.2 {a comparator without its deglitch fails deglitch_us} -body {
    lassign [row_bounds $config deglitch_us] lo
    set copy [cmp_copy nodeglitch {{^XND .*$} {XND DS VDD VSS VSS cmp_nd} {^XCG .*$} {}}]
    set pairs [run_bench $cmpdeck $copy 27 $refcells]
    expr {[values $pairs deglitch_us] < $lo}
} -result 1
# With CMPO tied to VDD through the output's pfet it never falls: the bench prints no deglitch_us.
test bor18-3.3 {a comparator whose CMPO never falls gives no deglitch_us} -body {
    set copy [cmp_copy stuck {{^XLP3 .*$} {XLP3 CMPO VSS VDD VDD cmp_lp} {^XLN3 .*$} {}}]
    set pairs [run_bench $cmpdeck $copy 27 $refcells]
    llength [values $pairs deglitch_us]
} -result 0
test bor18-3.4 {a copy of the comparator's schematic that names a line it does not hold fails} -body {
    cmp_copy none {{^XQQ .*$} {}}
} -returnCodes error -result {no line ^XQQ .*$ in the comparator's schematic}

# The output stage's bench (designs/bor18/benches/out.sp) at tt, -40 C, its coldest and hardest
# point: RSTN held under 10 % of 0.6 V from VDD = 0.6 V up. The stage as first drawn
# (tests/cases/bor18_out_equal.spice) let RSTN rise to 0.2 V there.
set outdeck [file join $::root designs bor18 benches out.sp]
set outsch [file join $::root designs bor18 bor18_out.spice]
test bor18-4.1 {out bench: RSTN stays under 0.06 V from VDD = 0.6 V up} -body {
    set pairs [run_bench $outdeck $outsch -40 $refcells]
    expr {[values $pairs rstn_max_v] < 0.06}
} -result 1
test bor18-4.2 {out bench: the output stage as first drawn rises over 0.06 V} -body {
    set pairs [run_bench $outdeck [file join $::cases bor18_out_equal.spice] -40 $refcells]
    expr {[values $pairs rstn_max_v] > 0.06}
} -result 1
# The timer restarts at CMPO's 1 us fall: RSTN stays low until a full delay after CMPO's return. By
# hand, tmr_cg's 215 um2 of gate at about 8.5 fF/um2 (1.8 pF), charged by src_delay's 26 nA to the
# inverter's threshold near 0.7 V, take about 50 us.
test bor18-4.3 {out bench: RSTN low through the restart, released a full delay after CMPO returns} -body {
    lassign [row_bounds [file join $::root signoff bor18.limits.toml] delay_us] lo hi
    set pairs [run_bench $outdeck $outsch -40 $refcells]
    set delay [values $pairs delay_us]
    list [expr {[values $pairs rstn_early_v] < 0.1}] [expr {$delay >= $lo && $delay <= $hi}] \
        [expr {$delay > 25 && $delay < 100}] [expr {[values $pairs rstn_high_v] > 1.7}]
} -result {1 1 1 1}
# Without its switch the timer is not held: the capacitor has charged since the ramp, and RSTN
# rises as soon as both inputs do.
test bor18-4.4 {out bench: a timer whose switch is left out releases RSTN before the delay} -body {
    set text [danis::util::read_file $outsch]
    if {![regsub -line {^XTW .*$} $text {} text]} {
        error "no switch XTW in the output stage"
    }
    set path [file join [scratch bor18-out-noswitch] bor18_out.spice]
    danis::util::write_atomic $path $text
    set pairs [run_bench $outdeck $path -40 $refcells]
    expr {[values $pairs rstn_early_v] > 0.9}
} -result 1

cleanupTests
