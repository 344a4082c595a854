# Tests of danis::netlist: the subcircuit text written from a stack description.
source [file join [file dirname [info script]] setup.tcl]

test netlist-1.1 {unit nfet: one device from S to D} {
    danis::netlist::subckt {device nfet_01v8 n 1 w 1}
} {* stk_n_a_n1_f1_w1: nfet_01v8 stack, topology A, N = 1, F = 1, finger 0.42 um (1 x Wmin), L = 0.15 um, 1 copy
* written by danis::netlist from the cell's description; rebuilt, not edited
.subckt stk_n_a_n1_f1_w1 D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends stk_n_a_n1_f1_w1
}
test netlist-1.2 {nfet stack of three: device 1 at S, internal nodes n1 and n2} {
    danis::netlist::subckt {device nfet_01v8 n 3 w 6}
} {* stk_n_a_n3_f1_w6: nfet_01v8 stack, topology A, N = 3, F = 1, finger 2.52 um (6 x Wmin), L = 0.15 um, 1 copy
* written by danis::netlist from the cell's description; rebuilt, not edited
.subckt stk_n_a_n3_f1_w6 D G S B
XM1 n1 G S B sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XM2 n2 G n1 B sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XM3 D G n2 B sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
.ends stk_n_a_n3_f1_w6
}
test netlist-1.5 {more than eight copies: the header names the layout's rows, and copy 20 is its own} -body {
    set text [danis::netlist::subckt {device nfet_01v8 n 2 w 2 copies 20}]
    list [string match {*20 copies, drawn in rows of 7, 7, 6 (copies 1 up, row by row)*} [lindex [split $text \n] 0]] \
        [llength [regexp -all -inline -line {^XM\d\S* } $text]] \
        [string match "*XM1_c20 n1_c20 G S B *" $text]
} -result {1 40 1}
test netlist-1.3 {pfet stack of two at 1 um units} {
    danis::netlist::subckt {device pfet_01v8 n 2 w 4 lunit 1}
} {* stk_p_a_n2_f1_w4_l1: pfet_01v8 stack, topology A, N = 2, F = 1, finger 1.68 um (4 x Wmin), L = 1 um, 1 copy
* written by danis::netlist from the cell's description; rebuilt, not edited
.subckt stk_p_a_n2_f1_w4_l1 D G S B
XM1 n1 G S B sky130_fd_pr__pfet_01v8 w=1.68 l=1
XM2 D G n1 B sky130_fd_pr__pfet_01v8 w=1.68 l=1
.ends stk_p_a_n2_f1_w4_l1
}
test netlist-1.4 {fingers and copies are separate instances, never m= or nf=; each copy its dummy} {
    danis::netlist::subckt {device nfet_01v8 n 2 f 2 w 1 copies 2}
} {* stk_n_a_n2_f2_w1_m2: nfet_01v8 stack, topology A, N = 2, F = 2, finger 0.42 um (1 x Wmin), L = 0.15 um, 2 copies
* written by danis::netlist from the cell's description; rebuilt, not edited
.subckt stk_n_a_n2_f2_w1_m2 D G S B
XM1_f1_c1 n1_c1 G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1_f2_c1 n1_c1 G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2_f1_c1 D G n1_c1 B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2_f2_c1 D G n1_c1 B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDUM1_c1 S B n1_c1 B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1_f1_c2 n1_c2 G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM1_f2_c2 n1_c2 G S B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2_f1_c2 D G n1_c2 B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM2_f2_c2 D G n1_c2 B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XDUM1_c2 S B n1_c2 B sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends stk_n_a_n2_f2_w1_m2
}
test netlist-1.5 {lvt devices take the kit's lvt model} {
    lindex [split [danis::netlist::subckt {device nfet_01v8_lvt n 1 w 2}] \n] 3
} {XM1 D G S B sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15}

test netlist-1.6 {topology A with two fingers: a dummy breaks the diffusion between the devices} {
    lrange [split [danis::netlist::subckt {device nfet_01v8 n 3 f 2 w 3}] \n] 9 10
} {{XDUM1 S B n1 B sky130_fd_pr__nfet_01v8 w=1.26 l=0.15} {XDUM2 n1 B n2 B sky130_fd_pr__nfet_01v8 w=1.26 l=0.15}}
test netlist-1.7 {topology A with three fingers shares the diffusion: no dummy} {
    regexp {XDUM} [danis::netlist::subckt {device nfet_01v8 n 3 f 3 w 2}]
} 0
test netlist-1.8 {topology B: an end dummy at each end, S after an odd number of passes} {
    lrange [split [danis::netlist::subckt {device pfet_01v8 n 2 f 3 w 2 topology B}] \n] 9 10
} {{XDUM1 D B D B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15} {XDUM2 S B S B sky130_fd_pr__pfet_01v8 w=0.84 l=0.15}}
test netlist-1.9 {topology B: D at both ends after an even number of passes} {
    lrange [split [danis::netlist::subckt {device nfet_01v8 n 2 f 2 w 3 topology B}] \n] 7 8
} {{XDUM1 D B D B sky130_fd_pr__nfet_01v8 w=1.26 l=0.15} {XDUM2 D B D B sky130_fd_pr__nfet_01v8 w=1.26 l=0.15}}

test netlist-2.1 {write puts one file a cell} -setup {
    set dir [scratch netlist-2.1]
} -body {
    danis::netlist::write [danis::desc::read_list [file join $::cases one_cell.tcl]] $dir
    lmap f [files_in $dir] {file tail $f}
} -result {stk_n_a_n2_f1_w6.spice}
test netlist-2.2 {a bad cell in the list writes no file at all} -setup {
    set dir [scratch netlist-2.2]
} -body {
    set status [catch {danis::netlist::write [list {device nfet_01v8 n 1 w 1} \
        {device nfet_01v8 n 9 w 6}] $dir} err]
    list $status [files_in $dir]
} -result {1 {}}

# The command line: each bad list fails with a clear message and writes no file.
foreach {case message} {
    unknown_device {unknown device "nfet_03v3"}
    nokit          {kit "nokit" is not on this machine}
    depth0         {depth n = "0" is outside 1 to 8}
    depth9         {depth n = "9" is outside 1 to 8}
    fingers0       {fingers f = "0" is outside 1 to 4}
    bad_width      {w = "5" x Wmin is not on the characterised list}
} {
    foreach cmd {netlist layout} {
        test cli-$cmd-$case "danis $cmd on a list with $case fails and writes no file" -setup {
            set dir [scratch cli-$cmd-$case]
        } -body {
            lassign [run_danis $cmd [file join $::cases $case.tcl] $dir] status out
            list $status [string match "*$message*" $out] [files_in $dir]
        } -result {1 1 {}}
    }
}
test cli-1.1 {an unknown command} -body {
    run_danis frobnicate
} -match glob -result {1 {*unknown command "frobnicate"*}}
test cli-1.2 {the table of the library} -body {
    lassign [run_danis cells [file join $::root designs stacks cells.tcl]] status out
    list $status [llength [lsearch -all [split $out \n] "| stk_*"]]
} -result {0 50}

cleanupTests
