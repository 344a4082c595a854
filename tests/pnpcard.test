# Tests of danis::pnpcard: the PNP card's emission coefficient as the kit's model file gives it, and the
# dVBE bench's figure dvbe_card_err_pct that the post script prints from it.
source [file join [file dirname [info script]] setup.tcl]
package require danis::pnpcard

set cards [file join $::cases pnpcard cards.spice]
set design [file join $::root designs bor18 pnp.tcl]

test pnpcard-1.1 {the kit's card of pnp_05v5_W0p68L0p68: nf 1.028, tnf1, tnf2 and tref as written} -body {
    danis::pnpcard::read sky130_fd_pr__pnp_05v5_W0p68L0p68
} -result {nf 1.028 tnf1 1.972e-006 tnf2 -8.8e-007 tref 30}
test pnpcard-1.2 {a card of plain numbers} -body {
    danis::pnpcard::read t_plain $cards
} -result {nf 1.05 tnf1 2e-006 tnf2 -1e-006 tref 30}
# NF(T) = nf (1 + tnf1 dT + tnf2 dT^2): at 125 C, dT = 95, 1.028 x (1 + 1.8734e-4 - 7.942e-3) = 1.020028,
# a calculation; at tref the card's nf itself; either side of tref lower, since tnf2 < 0.
test pnpcard-1.3 {NF(T) of the kit's card at 30, 125 and -40 C} -body {
    set card [danis::pnpcard::read sky130_fd_pr__pnp_05v5_W0p68L0p68]
    list [format %.6f [danis::pnpcard::nf $card 30]] [format %.6f [danis::pnpcard::nf $card 125]] \
        [format %.6f [danis::pnpcard::nf $card -40]]
} -result {1.028000 1.020028 1.023425}

foreach {n model pattern} {
    1 t_expression {*gives nf as "1.000*dknfpp5x", not a number}
    2 t_twice      {*gives nf 2 times, not once}
    3 t_no_tnf2    {*gives tnf2 0 times, not once}
    4 t_open       {*has no .ends}
    5 t_nothere    {*no subcircuit t_nothere in*}
} {
    test pnpcard-2.$n "a card that can't be read fails: $model" -body {
        danis::pnpcard::read $model $cards
    } -returnCodes error -match glob -result $pattern
}
test pnpcard-2.6 {a missing model file fails} -body {
    danis::pnpcard::read t_plain [file join $::cases pnpcard nothere.spice]
} -returnCodes error -match glob -result {danis: cannot read *}

# dVBE at 27 C against NF(T) (kT/q) ln 8: NF = 1.028 (1 - 3 x 1.972e-6 - 9 x 8.8e-7) = 1.027986,
# kT/q at 300.15 K = 25.8650 mV, ln 8 = 2.079442: 55.2897 mV; 55.971 mV is 1.2318 % above, a calculation.
test pnpcard-3.1 {the post's figure from a log against a calculation, within 0.001 points} -body {
    set e [danis::pnpcard::post [file join $::cases pnpcard run_27.txt] $design]
    expr {abs($e - 1.2318) < 0.001}
} -result 1
# A dVBE of the card's value gives 0 %; 2.1 % above it and 2.1 % below it give +2.1 and -2.1 %, either
# side of the row's 2 %.
test pnpcard-3.2 {a dVBE just past the row on either side reads as past it, with its sign} -body {
    set card [danis::pnpcard::read sky130_fd_pr__pnp_05v5_W0p68L0p68]
    set ideal [expr {1000 * [danis::pnpcard::dvbe $card 27 8]}]
    lmap f {1.0 1.021 0.979} {format %.4f [danis::pnpcard::error_pct $card 27 8 [expr {$f * $ideal}]]}
} -result {0.0000 2.1000 -2.1000}
test pnpcard-3.3 {a log without dvbe_mv fails} -body {
    danis::pnpcard::post [file join $::cases pnpcard run_short.txt] $design
} -returnCodes error -match glob -result {*figure dvbe_mv was not printed*}
test pnpcard-3.4 {a log with dvbe_mv = nan fails} -body {
    danis::pnpcard::post [file join $::cases pnpcard run_nan.txt] $design
} -returnCodes error -match glob -result {*figure dvbe_mv = "nan" is not a number*}
test pnpcard-3.5 {a missing log fails} -body {
    danis::pnpcard::post [file join $::cases pnpcard nothere.txt] $design
} -returnCodes error -match glob -result {danis: cannot read *}

cleanupTests
