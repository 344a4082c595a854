source [file join [file dirname [info script]] setup.tcl]
package require danis::ladder
package require danis::trim

set plus [danis::ladder::read [file join $::cases trim plus.tcl]]
set minus [danis::ladder::read [file join $::cases trim minus.tcl]]

# sign 1, c0 8, step 11 mV
test trim-1.1 {the trip at 1600 mV keeps c0} -body {
    danis::trim::code $plus 1600
} -result 8
test trim-1.2 {a trip 11 mV high takes one code down, 11 mV low one up} -body {
    list [danis::trim::code $plus 1611] [danis::trim::code $plus 1589]
} -result {7 9}
test trim-1.3 {half a step rounds away from zero} -body {
    list [danis::trim::code $plus 1605.5] [danis::trim::code $plus 1594.5] [danis::trim::code $plus 1605.4]
} -result {7 9 8}
test trim-1.4 {the top clamp: 1528.5 mV reaches 15, 1517.5 mV (16) is held to 15} -body {
    list [danis::trim::code $plus 1528.5] [danis::trim::code $plus 1517.5]
} -result {15 15}
test trim-1.5 {the bottom clamp: 1682.5 mV reaches 0, 1693.5 mV (-1) is held to 0} -body {
    list [danis::trim::code $plus 1682.5] [danis::trim::code $plus 1693.5]
} -result {0 0}
test trim-1.6 {inside each clamp by one code} -body {
    list [danis::trim::code $plus 1539.5] [danis::trim::code $plus 1671.5]
} -result {14 1}

# sign -1
test trim-2.1 {sign -1: a trip 11 mV high takes one code up, 11 mV low one down} -body {
    list [danis::trim::code $minus 1611] [danis::trim::code $minus 1589] [danis::trim::code $minus 1600]
} -result {9 7 8}
test trim-2.2 {sign -1: both clamps} -body {
    list [danis::trim::code $minus 1517.5] [danis::trim::code $minus 1693.5]
} -result {0 15}

# bad input
test trim-3.1 {a garbled description fails before any code} -body {
    danis::trim::code [danis::ladder::read [file join $::cases trim garbled.tcl]] 1600
} -returnCodes error -match glob -result {*missing close-brace*}
foreach {n u} {1 abc 2 nan 3 {} 4 {1600 mV} 5 0x640} {
    test trim-3.2.$n "a trip that is no number fails: \"$u\"" -body {
        danis::trim::code $plus $u
    } -returnCodes error -match glob -result {*is no number of mV}
}
test trim-3.3 {a description without a step fails} -body {
    danis::trim::code [dict remove $plus step] 1600
} -returnCodes error -result {danis: the ladder's description has no step}

cleanupTests
