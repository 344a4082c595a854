# Tests of danis::fit, the lookup in the characterisation tables: at a grid point the channel is the
# table's value; between points it follows log(Id) along Vgs; off the grid it fails. One prediction of
# 1, 6 and 32 x Wmin between grid points is compared with a deck written apart (within 2 %). The
# drawn drain's currents (dummies and junctions) are held to a hand sum of the diffusion table and,
# in a drawn cell's prediction, to ngspice.
source [file join [file dirname [info script]] setup.tcl]

set ::danis::fit::chardir [file join $::root build char]

proc grid_value {stack process temp vgs vds {table nfet_01v8_l0p15}} {
    set t [danis::table::read [file join $::root build char $table.tsv] process]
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
    set fit [danis::fit::channel {device nfet_01v8 n 2 w 6} tt 27 0.45 0.6]
    expr {abs($fit - $table) / $table < 1e-6}
} -result 1
test fit-1.2 {at a coarse point of another corner too} -body {
    set table [grid_value w1_n1 ss 125 0.9 0.9]
    set fit [danis::fit::channel {device nfet_01v8 n 1 w 1} ss 125 0.9 0.9]
    expr {abs($fit - $table) / $table < 1e-6}
} -result 1
test fit-1.6 {at a grid point of the 4 um unit's widest finger too} -body {
    set table [grid_value w32_n2 ff -40 0.9 1.2 pfet_01v8_l4]
    set fit [danis::fit::channel {device pfet_01v8 n 2 w 32 lunit 4} ff -40 0.9 1.2]
    expr {abs($fit - $table) / $table < 1e-6}
} -result 1
# Hand calculation: halfway between two Vgs points the lookup is their geometric mean (linear in
# log(Id)), not their arithmetic mean.
test fit-1.3 {halfway in Vgs the lookup is the geometric mean of the neighbours} -body {
    set a [grid_value w1_n1 tt 27 0.300 0.6]
    set b [grid_value w1_n1 tt 27 0.305 0.6]
    set fit [danis::fit::channel {device nfet_01v8 n 1 w 1} tt 27 0.3025 0.6]
    expr {abs($fit - sqrt($a * $b)) / $fit < 1e-9}
} -result 1
test fit-1.4 {fingers and copies multiply the finger's current} -body {
    set one [danis::fit::channel {device nfet_01v8 n 2 w 6} tt 27 0.9 0.9]
    set six [danis::fit::channel {device nfet_01v8 n 2 w 6 f 3 copies 2} tt 27 0.9 0.9]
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
test fit-2.7 {a width of the long units asked of the 0.15 um unit fails} -body {
    danis::fit::id {device nfet_01v8 n 1 w 24} tt 27 0.9 0.9
} -returnCodes error -match glob -result {*w = "24" x Wmin is not on the characterised list of nfet_01v8 at 0.15 um*}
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

# Issue 9, item 3: the drawn drain's currents. Hand sum for stk_p_b_n8_f4_w1_l1 at tt, 125 C and
# abs(V) = 1.8 V, a point of the diffusion table: two end dummies beside D (four fingers: an even
# number of passes ends on D) of 1 x Wmin, five D regions of 0.29 x 0.42 um (0.609 um2), and their
# edges other than gate edges, 5 x 2 x 0.29 + 2 x 0.42 at the strip's ends (3.74 um).
proc diffusion_row {device ltag process temp v} {
    set t [danis::table::read [file join $::root build char ${device}_${ltag}_diffusion.tsv] process]
    foreach row [dict get $t rows] {
        lassign $row p tc vv
        if {$p eq $process && $tc == $temp && abs($vv - $v) < 1e-6} {
            return [lrange $row 3 end]
        }
    }
    error "no diffusion row"
}
test fit-4.1 {the drawn drain of a topology B cell: two dummies, 0.609 um2 and 3.74 um of junction} -body {
    set p {device pfet_01v8 n 8 f 4 w 1 topology B lunit 1}
    set row [diffusion_row pfet_01v8 l1 tt 125 1.8]
    set hand [expr {2 * [lindex $row 0] + 0.609 * [lindex $row end-1] + 3.74 * [lindex $row end]}]
    list [danis::area::drain $p] [expr {abs([danis::fit::drawn $p tt 125 1.8] - $hand) <= 1e-9 * abs($hand)}]
} -result {{0.609 3.74 2} 1}
test fit-4.2 {a topology A cell of one finger has no dummy on D, only its junction} -body {
    danis::area::drain {device nfet_01v8 n 2 w 6}
} -result {0.7308 3.1 0}
test fit-4.3 {the prediction of a drawn cell is its channel and its drawn drain} -body {
    set p {device pfet_01v8 n 8 f 4 w 1 topology B lunit 1}
    set sum [expr {[danis::fit::channel $p sf 27 0.9 1.8] + [danis::fit::drawn $p sf 27 1.8]}]
    expr {abs([danis::fit::id $p sf 27 0.9 1.8] - $sum) <= 1e-12 * $sum}
} -result 1
test fit-4.4 {a missing diffusion table fails} -setup {
    set dir [scratch fit-nodiffusion]
    foreach f [glob [file join $::root build char nfet_01v8_l0p15*.tsv]] {
        if {![string match *diffusion* $f]} {file copy $f $dir}
    }
    set saved $::danis::fit::chardir
    set ::danis::fit::chardir $dir
    array unset ::danis::fit::grids
    array unset ::danis::fit::diffusion
} -body {
    danis::fit::id {device nfet_01v8 n 1 w 1} tt 27 0.9 0.9
} -cleanup {
    set ::danis::fit::chardir $saved
    array unset ::danis::fit::grids
} -returnCodes error -match glob -result {*nfet_01v8_l0p15_diffusion.tsv is missing*}
test fit-4.5 {the drawn drain off its table's range fails} -body {
    danis::fit::drawn {device nfet_01v8 n 1 w 1} tt 27 1.9
} -returnCodes error -match glob -result {*abs(Vds) = 1.9 V is off the grid*}

# The drawn drain against ngspice: stk_p_b_n8_f4_w1_l1's schematic (its stack and its two dummies on
# D) at abs(Vgs) = 0.9 V, abs(Vds) 0.9 and 1.8 V, tt, 27 C. Without the dummies the prediction's rout
# was 2.6 % off this deck; with them, within 0.5 %; the current within 0.05 %.
test fit-4.6 {a topology B cell's current and rout with its dummies against ngspice} -body {
    set ::danis::spice::rundir [scratch fit-drawn]
    set p {device pfet_01v8 n 8 f 4 w 1 topology B lunit 1}
    set deck [join [list "* stk_p_b_n8_f4_w1_l1 at abs(Vgs) = 0.9 V, tt, 27 C" \
        ".lib [danis::char::library] tt" [danis::netlist::subckt $p] \
        "VG g 0 -0.9" "VD d 0 -0.9" "VM d dx 0" "X1 dx g 0 0 stk_p_b_n8_f4_w1_l1" \
        ".control" "set num_threads=1" "option gmin=1e-18" "op" "let i = abs(i(vm))" "echo \"i09 = \$&i\"" \
        "alter VD dc = -1.8" "op" "let i = abs(i(vm))" "echo \"i18 = \$&i\"" ".endc" ".end"] \n]
    set r [danis::spice::run $deck -name drawn -expect {i09 i18}]
    set i09 [danis::fit::id $p tt 27 0.9 0.9]
    set rout [danis::fit::rout $p tt 27 0.9 0.9 1.8]
    set rsim [expr {0.9 / ([dict get $r i18] - [dict get $r i09])}]
    list [expr {100.0 * abs($i09 - [dict get $r i09]) / [dict get $r i09] < 0.05}] \
        [expr {100.0 * abs($rout - $rsim) / $rsim < 0.5}]
} -result {1 1}

cleanupTests
