# Tests of danis::desc: the stack description that the netlist writer and the generator share.
source [file join [file dirname [info script]] setup.tcl]

test desc-1.1 {name of an nfet stack at the default length} {
    danis::desc::cellname {device nfet_01v8 n 4 w 6}
} stk_n_a_n4_f1_w6
test desc-1.2 {name of a pfet stack in topology B with fingers, length and copies} {
    danis::desc::cellname {device pfet_01v8 n 2 f 3 w 2 lunit 1 topology b copies 2}
} stk_p_b_n2_f3_w2_l1_m2
test desc-1.3 {name of an lvt stack} {
    danis::desc::cellname {device pfet_01v8_lvt n 1 w 1 lunit 0.35}
} stk_plvt_a_n1_f1_w1_l0p35
test desc-1.4 {internal nodes from source to drain} {
    danis::desc::nodes {device nfet_01v8 n 4 w 6}
} {S n1 n2 n3 D}
test desc-1.5 {finger width in um} {
    danis::desc::width_um {device nfet_01v8 n 1 w 6}
} 2.52
test desc-1.6 {depth and fingers at their limits are accepted} {
    list [danis::desc::cellname {device nfet_01v8 n 8 f 4 w 16}] \
        [danis::desc::cellname {device nfet_01v8 n 1 f 1 w 1}]
} {stk_n_a_n8_f4_w16 stk_n_a_n1_f1_w1}

test desc-1.7 {32 copies, the most, are accepted} {
    danis::desc::cellname {device nfet_01v8 n 2 w 6 copies 32}
} stk_n_a_n2_f1_w6_m32
# The layout's rows: as few rows of at most 8 copies as hold them, shared out evenly, larger first.
test desc-1.8 {copies in rows of at most eight} {
    lmap c {1 8 9 16 17 20 32} {danis::desc::copyrows $c}
} {1 8 {5 4} {8 8} {6 6 5} {7 7 6} {8 8 8 8}}

# Bad input: each is an error that names what is wrong.
test desc-1.9 {name of a 4 um stack of the widest finger} {
    danis::desc::cellname {device pfet_01v8 n 2 w 32 lunit 4 copies 10}
} stk_p_a_n2_f1_w32_l4_m10
test desc-1.10 {the widths of each unit: 24 and 32 x Wmin on the 1 and 4 um units of nfet_01v8 and pfet_01v8} {
    list [danis::desc::widths_of nfet_01v8 0.15] [danis::desc::widths_of pfet_01v8 4] \
        [danis::desc::widths_of nfet_01v8 1.0] [danis::desc::widths_of nfet_01v8_lvt 1]
} {{1 2 3 4 6 8 12 16} {1 2 3 4 6 8 12 16 24 32} {1 2 3 4 6 8 12 16 24 32} {1 2 3 4 6 8 12 16}}
test desc-2.1 {unknown device} -body {
    danis::desc::normalize {device nfet_03v3 n 2 w 6}
} -returnCodes error -match glob -result {*unknown device "nfet_03v3"*}
test desc-2.2 {the wrong kit} -body {
    danis::desc::normalize {device nfet_01v8 n 2 w 6 kit nokit}
} -returnCodes error -match glob -result {*kit "nokit" is not on this machine*}
test desc-2.3 {depth 0, just below the least} -body {
    danis::desc::normalize {device nfet_01v8 n 0 w 6}
} -returnCodes error -match glob -result {*depth n = "0" is outside 1 to 8*}
test desc-2.4 {depth 9, just past the greatest} -body {
    danis::desc::normalize {device nfet_01v8 n 9 w 6}
} -returnCodes error -match glob -result {*depth n = "9" is outside 1 to 8*}
test desc-2.13 {33 copies, just past the greatest} -body {
    danis::desc::normalize {device nfet_01v8 n 2 w 6 copies 33}
} -returnCodes error -match glob -result {*copies = "33" is outside 1 to 32*}
test desc-2.14 {no copies} -body {
    danis::desc::normalize {device nfet_01v8 n 2 w 6 copies 0}
} -returnCodes error -match glob -result {*copies = "0" is outside 1 to 32*}
test desc-2.5 {no fingers} -body {
    danis::desc::normalize {device nfet_01v8 n 2 f 0 w 6}
} -returnCodes error -match glob -result {*fingers f = "0" is outside 1 to 4*}
test desc-2.6 {five fingers, just past the greatest} -body {
    danis::desc::normalize {device nfet_01v8 n 2 f 5 w 6}
} -returnCodes error -match glob -result {*fingers f = "5" is outside 1 to 4*}
test desc-2.7 {a width not on the list} -body {
    danis::desc::normalize {device nfet_01v8 n 2 w 5}
} -returnCodes error -match glob -result {*w = "5" x Wmin is not on the characterised list*}
test desc-2.8 {a width in um instead of Wmin} -body {
    danis::desc::normalize {device nfet_01v8 n 2 w 2.52}
} -returnCodes error -match glob -result {*w = "2.52" x Wmin is not on the characterised list*}
test desc-2.9 {an unknown key} -body {
    danis::desc::normalize {device nfet_01v8 n 2 w 6 mult 2}
} -returnCodes error -match glob -result {*unknown key "mult"*}
test desc-2.10 {no device} -body {
    danis::desc::normalize {n 2 w 6}
} -returnCodes error -match glob -result {*has no "device"*}
test desc-2.11 {a unit length the device does not allow} -body {
    danis::desc::normalize {device pfet_01v8_lvt n 2 w 6 lunit 0.15}
} -returnCodes error -match glob -result {*lunit = 0.15 um is not allowed for pfet_01v8_lvt*}
test desc-2.15 {32 x Wmin at 0.15 um, a width the unit does not have} -body {
    danis::desc::normalize {device nfet_01v8 n 2 w 32}
} -returnCodes error -match glob -result {*w = "32" x Wmin is not on the characterised list of nfet_01v8 at 0.15 um*}
test desc-2.16 {33 x Wmin at 4 um, just past the widest} -body {
    danis::desc::normalize {device pfet_01v8 n 2 w 33 lunit 4}
} -returnCodes error -match glob -result {*w = "33" x Wmin is not on the characterised list of pfet_01v8 at 4 um*}
test desc-2.17 {24 x Wmin on an lvt device's 1 um unit} -body {
    danis::desc::normalize {device nfet_01v8_lvt n 2 w 24 lunit 1}
} -returnCodes error -match glob -result {*w = "24" x Wmin is not on the characterised list of nfet_01v8_lvt at 1 um*}
test desc-2.18 {a 4 um unit on an lvt device} -body {
    danis::desc::normalize {device pfet_01v8_lvt n 2 w 6 lunit 4}
} -returnCodes error -match glob -result {*lunit = 4 um is not allowed for pfet_01v8_lvt*}
test desc-2.12 {a topology that is neither A nor B} -body {
    danis::desc::normalize {device nfet_01v8 n 2 w 6 topology C}
} -returnCodes error -match glob -result {*topology "C" is neither A nor B*}
test desc-2.13 {not a dict} -body {
    danis::desc::normalize {device nfet_01v8 n}
} -returnCodes error -match glob -result {*must be a dict*}
test desc-2.14 {a depth that is not a number} -body {
    danis::desc::normalize {device nfet_01v8 n two w 6}
} -returnCodes error -match glob -result {*depth n = "two"*}

# Cell lists.
test desc-3.1 {the library's list reads} {
    llength [danis::desc::read_list [file join $::root designs stacks cells.tcl]]
} 50
test desc-3.2 {a missing list} -body {
    danis::desc::read_list [file join $::cases no_such_list.tcl]
} -returnCodes error -match glob -result {*cannot read the cell list*}
test desc-3.3 {a garbled list} -body {
    danis::desc::read_list [file join $::cases garbled_list.tcl]
} -returnCodes error -match glob -result {*garbled_list.tcl:*}
test desc-3.4 {a list that runs a command is refused} -body {
    danis::desc::read_list [file join $::cases command_list.tcl]
} -returnCodes error -match glob -result {*invalid command name "exec"*}
test desc-3.5 {a cell listed twice} -body {
    danis::desc::read_list [file join $::cases twice_list.tcl]
} -returnCodes error -match glob -result {*stk_n_a_n2_f1_w6 is listed twice*}
test desc-3.6 {an empty list} -body {
    danis::desc::read_list [file join $::cases empty_list.tcl]
} -returnCodes error -match glob -result {*lists no cell*}
test desc-3.7 {a bad line names the file} -body {
    danis::desc::read_list [file join $::cases bad_width.tcl]
} -returnCodes error -match glob -result {*bad_width.tcl: *not on the characterised list*}

cleanupTests
