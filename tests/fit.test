# Tests of danis::fit, the lookup in the characterisation tables: at a grid point it returns the
# table's value; between points it follows log(Id) along Vgs; off the grid it fails. One prediction of
# 1, 6 and 32 x Wmin between grid points is compared with a deck written apart (within 2 %).
source [file join [file dirname [info script]] setup.tcl]

set ::danis::fit::chardir [file join $::root build char]

proc grid_value {stack process temp vgs vds} {
    set t [danis::table::read [file join $::root build char nfet_01v8_l0p15.tsv] process]
    set col [lsearch -exact [dict get $t columns] $stack]
    foreach row [dict get $t rows] {
        lassign $row p tc g d
        if {$p eq $process && $tc == $temp && abs($g - $vgs) < 1e-6 && abs($d - $vds) < 1e-6} {
            return [lindex $row $col]
        }
    }
    error "no grid point"
}

test fit-1.1 {at a grid point the lookup is the table's value} -body {
    set table [grid_value w6_n2 tt 27 0.45 0.6]
    set fit [danis::fit::id {device nfet_01v8 n 2 w 6} tt 27 0.45 0.6]
    expr {abs($fit - $table) / $table < 1e-6}
} -result 1
test fit-1.2 {at a coarse point of another corner too} -body {
    set table [grid_value w1_n1 ss 125 0.9 0.9]
    set fit [danis::fit::id {device nfet_01v8 n 1 w 1} ss 125 0.9 0.9]
    expr {abs($fit - $table) / $table < 1e-6}
} -result 1
# Hand calculation: halfway between two Vgs points the lookup is their geometric mean (linear in
# log(Id)), not their arithmetic mean.
test fit-1.3 {halfway in Vgs the lookup is the geometric mean of the neighbours} -body {
    set a [grid_value w1_n1 tt 27 0.300 0.6]
    set b [grid_value w1_n1 tt 27 0.305 0.6]
    set fit [danis::fit::id {device nfet_01v8 n 1 w 1} tt 27 0.3025 0.6]
    expr {abs($fit - sqrt($a * $b)) / $fit < 1e-9}
} -result 1
test fit-1.4 {fingers and copies multiply the finger's current} -body {
    set one [danis::fit::id {device nfet_01v8 n 2 w 6} tt 27 0.9 0.9]
    set six [danis::fit::id {device nfet_01v8 n 2 w 6 f 3 copies 2} tt 27 0.9 0.9]
    expr {abs($six / $one - 6.0) < 1e-9}
} -result 1
test fit-1.5 {the output resistance is the voltage step over the current step} -body {
    set lo [danis::fit::id {device nfet_01v8 n 4 w 6} tt 27 0.9 0.9]
    set hi [danis::fit::id {device nfet_01v8 n 4 w 6} tt 27 0.9 1.8]
    set r [danis::fit::rout {device nfet_01v8 n 4 w 6} tt 27 0.9 0.9 1.8]
    expr {abs($r - 0.9 / ($hi - $lo)) / $r < 1e-9}
} -result 1

test fit-2.1 {off the grid in Vgs fails} -body {
    danis::fit::id {device nfet_01v8 n 1 w 1} tt 27 1.9 0.9
} -returnCodes error -match glob -result {*abs(Vgs) = 1.9 V is off the grid*}
test fit-2.2 {off the grid in Vds fails} -body {
    danis::fit::id {device nfet_01v8 n 1 w 1} tt 27 0.9 -0.1
} -returnCodes error -match glob -result {*abs(Vds) = -0.1 V is off the grid*}
test fit-2.3 {a width not on the list fails} -body {
    danis::fit::id {device nfet_01v8 n 1 w 5} tt 27 0.9 0.9
} -returnCodes error -match glob -result {*not on the characterised list*}
test fit-2.4 {a depth not characterised fails} -body {
    danis::fit::id {device nfet_01v8 n 9 w 1} tt 27 0.9 0.9
} -returnCodes error -match glob -result {*depth n = "9" is outside 1 to 8*}
test fit-2.5 {a corner not characterised fails} -body {
    danis::fit::id {device nfet_01v8 n 1 w 1} tt 85 0.9 0.9
} -returnCodes error -match glob -result {*no table at tt, 85 C*}
test fit-2.6 {a missing table fails} -setup {
    set saved $::danis::fit::chardir
    set ::danis::fit::chardir [scratch fit-empty]
    array unset ::danis::fit::grids
} -body {
    danis::fit::id {device nfet_01v8 n 1 w 1} tt 27 0.9 0.9
} -cleanup {
    set ::danis::fit::chardir $saved
} -returnCodes error -match glob -result {*nfet_01v8_l0p15.tsv is missing*}

# Between grid points, against ngspice: 1, 6 and 32 x Wmin (32 = two fingers of 16 x Wmin).
test fit-3.1 {1, 6 and 32 x Wmin between grid points against a deck written apart, within 2 %} -body {
    set ::danis::spice::rundir [scratch fit-check]
    set text [danis::util::read_file [file join $::cases char op_widths.sp]]
    set r [danis::spice::run [string map [list @LIB@ [danis::char::library]] $text] -name widths \
        -expect {i1 i6 i32}]
    set out {}
    foreach {key params} {i1 {device nfet_01v8 n 1 w 1} i6 {device nfet_01v8 n 1 w 6} i32 {device nfet_01v8 n 1 w 16 f 2}} {
        set fit [danis::fit::id $params tt 27 0.4725 0.725]
        lappend out [expr {100.0 * abs($fit - [dict get $r $key]) / [dict get $r $key] < 2}]
    }
    set out
} -result {1 1 1}

cleanupTests
