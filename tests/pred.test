# Tests of danis::pred, the pred bench's deck and post script: errors computed against the tool's
# predictions, and a log that lacks a current, or whose current does not rise, fails.
source [file join [file dirname [info script]] setup.tcl]

set ::danis::fit::chardir [file join $::root build char]
set cell {device nfet_01v8 n 2 w 6}
set name stk_n_a_n2_f1_w6

# Write a run log holding the given currents.
proc fake_log {dir lines} {
    set path [file join $dir run.log]
    danis::util::write_atomic $path [join $lines \n]\n
    return $path
}

# Hand calculation: an extracted current 10 % above the prediction is a 10 % current error; with the
# current at 1.8 V raised by the same amount, Rout = 0.9 V / (I18 - I09) is 1/1.1 of the prediction,
# an error of 100 x (1 - 1/1.1) = 9.0909 %.
test pred-1.1 {errors against the prediction, as the hand calculation above gives them} -setup {
    set dir [scratch pred]
} -body {
    set i09 [danis::fit::id $cell tt 27 0.9 0.9]
    set i18 [danis::fit::id $cell tt 27 0.9 1.8]
    set log [fake_log $dir [list "i09_$name = [expr {1.1 * $i09}]" "i18_$name = [expr {1.1 * $i18}]"]]
    lassign [lindex [danis::pred::post [list $cell] $log tt 27] 0] n cur rout
    list $n [format %.4f $cur] [format %.4f $rout]
} -result {stk_n_a_n2_f1_w6 10.0000 9.0909}
test pred-1.2 {an exact match is no error} -setup {
    set dir [scratch pred]
} -body {
    set i09 [danis::fit::id $cell ss 27 0.9 0.9]
    set i18 [danis::fit::id $cell ss 27 0.9 1.8]
    set log [fake_log $dir [list "i09_$name = $i09" "i18_$name = $i18"]]
    lmap v [lrange [lindex [danis::pred::post [list $cell] $log ss 27] 0] 1 2] {expr {$v < 1e-6}}
} -result {1 1}
test pred-2.1 {a missing current fails} -setup {
    set dir [scratch pred]
} -body {
    danis::pred::post [list $cell] [fake_log $dir [list "i09_$name = 1e-5"]] tt 27
} -returnCodes error -match glob -result {*figure i18_stk_n_a_n2_f1_w6 was not printed*}
test pred-2.2 {a current that does not rise fails} -setup {
    set dir [scratch pred]
} -body {
    danis::pred::post [list $cell] [fake_log $dir [list "i09_$name = 2e-5" "i18_$name = 1e-5"]] tt 27
} -returnCodes error -match glob -result {*does not rise*}
test pred-2.3 {a garbled current fails} -setup {
    set dir [scratch pred]
} -body {
    danis::pred::post [list $cell] [fake_log $dir [list "i09_$name = 2e-5x" "i18_$name = 3e-5"]] tt 27
} -returnCodes error -match glob -result {*i09_stk_n_a_n2_f1_w6 = "2e-5x" is not a number*}
test pred-3.1 {the deck holds every cell of the library, each with its ammeter and both measures} -body {
    set cells [danis::desc::read_list [file join $::root designs stacks cells.tcl]]
    set deck [danis::pred::deck $cells]
    set count 0
    foreach p $cells {
        set n [danis::desc::cellname $p]
        foreach want [list "X_$n d_$n " "echo \"i09_$n = " "echo \"i18_$n = "] {
            if {[string first $want $deck] >= 0} {incr count}
        }
    }
    expr {$count == 3 * [llength $cells]}
} -result 1

# The pred bench of sized sources (danis::pred::sized_deck and sized_post), on the example sources
# (designs/examples: src_slow, src_tail and its mirror mir_half, src_load) and their record.
set specs [danis::size::read_specs [file join $::root designs examples sources.tcl]]
set records [danis::desc::read_list [file join $::root designs examples sizes.tcl]]
# The predictions that the post script compares with: {iout_lo rout} of a source at tt, 27 C, its gate
# at its sized bias (a source) or on its reference's diode at the reference's current (a mirror).
proc sized_pred {name} {
    set rows [danis::pred::sized $::specs $::records]
    lassign [lsearch -inline -index 0 $rows $name] - spec params refparams
    set refspec [lindex [lsearch -inline -index 0 $::specs [dict get $spec ref]] 1]
    set vgs [danis::size::gate $refparams {tt 27} [dict get $refspec current]]
    set pred [danis::size::predict $params $spec tt 27 $vgs]
    return [list [dict get $pred iout_lo] [dict get $pred rout] $spec]
}
# Log lines with every source at its prediction, and one source's currents scaled by factor.
proc sized_log {dir scaled factor} {
    set lines {}
    foreach pair $::specs {
        set name [lindex $pair 0]
        lassign [sized_pred $name] ilo rout spec
        lassign [dict get $spec vds] lo hi
        set ihi [expr {$ilo + ($hi - $lo) / $rout}]
        set f [expr {$name eq $scaled ? $factor : 1.0}]
        lappend lines "ilo_$name = [expr {$f * $ilo}]" "ihi_$name = [expr {$f * $ihi}]"
    }
    return [fake_log $dir $lines]
}
# Hand calculation, as in pred-1.1: both currents of the mirror 10 % high give a current error of
# 10 % and an output resistance 1/1.1 of the prediction, 9.0909 %; every other source gives 0.
test pred-4.1 {sized sources: errors against the predictions, as the hand calculation gives them} -setup {
    set dir [scratch pred-sized]
} -body {
    set rows [danis::pred::sized_post $specs $records [sized_log $dir mir_half 1.1] tt 27]
    lmap row $rows {list [lindex $row 0] [format %.4f [lindex $row 1]] [format %.4f [lindex $row 2]]}
} -result {{src_slow 0.0000 0.0000} {src_tail 0.0000 0.0000} {mir_half 10.0000 9.0909} {src_load 0.0000 0.0000}}
test pred-4.2 {sized sources: a source's gate at its sized bias, a mirror's on its reference's diode} -body {
    set deck [danis::pred::sized_deck $specs $records]
    lassign [lsearch -inline -index 0 [danis::pred::sized $specs $records] src_tail] - spec params
    set vgs [format %.6f [danis::pred::sized_gate $spec $params]]
    list [regexp -line "^VG_src_tail g_src_tail 0 $vgs\$" $deck] \
        [regexp -line {^IDIODE_src_tail 0 gd_src_tail 1\.000000e-07$} $deck] \
        [regexp -line {^XDIODE_src_tail gd_src_tail gd_src_tail 0 0 src_tail$} $deck] \
        [regexp -line {^X_mir_half d_mir_half gd_src_tail 0 0 mir_half$} $deck] \
        [regexp -line {^VO_src_slow o_src_slow 0 -0.7$} $deck]
} -result {1 1 1 1 1}
test pred-4.3 {sized sources: a source without a record line fails} -body {
    danis::pred::sized $specs [danis::desc::read_list [file join $::cases pred sizes_missing.tcl]]
} -returnCodes error -result {danis: source src_load has no line in the size record}
test pred-4.4 {sized sources: a record line that no spec lists fails} -body {
    danis::pred::sized $specs [danis::desc::read_list [file join $::cases pred sizes_extra.tcl]]
} -returnCodes error -result {danis: the size record names src_extra, which no spec lists}
test pred-4.5 {sized sources: a missing current fails} -setup {
    set dir [scratch pred-sized]
} -body {
    set log [sized_log $dir none 1.0]
    set text [danis::util::read_file $log]
    danis::util::write_atomic $log [regsub -line {^ihi_src_load = .*$} $text ""]
    danis::pred::sized_post $specs $records $log tt 27
} -returnCodes error -match glob -result {*ihi_src_load was not printed*}
test pred-4.6 {sized sources: a current that does not rise over the vds range fails} -setup {
    set dir [scratch pred-sized]
} -body {
    set log [sized_log $dir none 1.0]
    set text [danis::util::read_file $log]
    danis::util::write_atomic $log [regsub -line {^ihi_src_tail = .*$} $text "ihi_src_tail = 1e-12"]
    danis::pred::sized_post $specs $records $log tt 27
} -returnCodes error -match glob -result {*src_tail: the extracted current does not rise*}

cleanupTests
