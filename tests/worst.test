# Tests of danis::worst: the worst corner of a figure, for each sense, in both orders.
source [file join [file dirname [info script]] setup.tcl]

test worst-1.1 {higher is better: the least value, listed first} {
    danis::worst::pick higher {ss 1.0 tt 2.0 ff 3.0}
} {ss 1.0}
test worst-1.2 {higher is better: the least value, listed last} {
    danis::worst::pick higher {ff 3.0 tt 2.0 ss 1.0}
} {ss 1.0}
test worst-1.3 {lower is better: the greatest value, listed first} {
    danis::worst::pick lower {ff 3.0 tt 2.0 ss 1.0}
} {ff 3.0}
test worst-1.4 {lower is better: the greatest value, listed last} {
    danis::worst::pick lower {ss 1.0 tt 2.0 ff 3.0}
} {ff 3.0}
test worst-1.5 {a single corner is its own worst} {
    list [danis::worst::pick higher {tt 2.5}] [danis::worst::pick lower {tt 2.5}]
} {{tt 2.5} {tt 2.5}}
test worst-1.6 {a tie goes to the corner listed first} {
    list [danis::worst::pick higher {sf 1.0 fs 1.0 tt 2.0}] [danis::worst::pick lower {tt 2.0 fs 2.0}]
} {{sf 1.0} {tt 2.0}}
test worst-1.7 {negative values: the least is the most negative} {
    danis::worst::pick higher {tt -1.0 ss -2.0}
} {ss -2.0}
test worst-2.1 {a missing corner fails} -body {
    danis::worst::pick higher {tt 1.0 ss 2.0} {tt ss ff}
} -returnCodes error -match glob -result {*corner ff has no value*}
test worst-2.2 {a NaN fails} -body {
    danis::worst::pick lower {tt 1.0 ss NaN}
} -returnCodes error -match glob -result {*corner ss has no numeric value*}
test worst-2.3 {an empty value fails} -body {
    danis::worst::pick higher {tt 1.0 ss {}}
} -returnCodes error -match glob -result {*corner ss has no numeric value*}
test worst-2.4 {no values at all fails} -body {
    danis::worst::pick higher {}
} -returnCodes error -match glob -result {*no corner values*}
test worst-2.5 {an unknown sense fails} -body {
    danis::worst::pick max {tt 1.0}
} -returnCodes error -match glob -result {*sense is higher or lower*}

cleanupTests
