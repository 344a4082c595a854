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

cleanupTests
