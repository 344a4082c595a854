# Tests of the layout generator (danis/magic/stack.tcl) through `danis layout`, which runs Magic.
# DRC, LVS and extraction of the drawn cells are signoff's (signoff run signoff/stacks.toml); these
# tests hold the generator's own figures and labels. Magic missing makes them fail, not skip.
source [file join [file dirname [info script]] setup.tcl]


# Read the labels of a .mag file: a list of {text layer port-index}, index 0 for a plain label.
proc mag_labels {path} {
    set out {}
    set last {}
    foreach line [split [danis::util::read_file $path] \n] {
        if {[regexp {^rlabel (\S+) \S+ \S+ \S+ \S+ \S+ (\S+)$} $line -> layer text]} {
            if {$last ne ""} {lappend out $last}
            set last [list $text $layer 0]
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            lset last 2 $index
        }
    }
    if {$last ne ""} {lappend out $last}
    return $out
}

set dir [scratch layout]
test layout-1.1 {one cell drawn into .mag and .gds} -body {
    lassign [run_danis layout [file join $::cases one_cell.tcl] $dir] status out
    list $status [file exists [file join $dir mag stk_n_a_n2_f1_w6.mag]] \
        [file exists [file join $dir gds stk_n_a_n2_f1_w6.gds]]
} -result {0 1 1}

# Hand calculation of the drawn size of stk_n_a_n2_f1_w6 (W = 2.52 um, L = 0.15 um, N = 2), from the
# rules in the generator: diffusion = 2 x (0.06 + 0.17 + 0.06) + 2 x 0.15 + 0.21 = 1.09 um; the S and D
# tracks, each of one contact, are 0.37 um long about contacts 0.145 um from the ends, so each reaches
# 0.04 um past the diffusion; the tap ring adds 0.34 + 0.23 on each side: 1.09 + 0.08 + 1.14 = 2.31 um.
# Below the strip: two tracks, the second's centre at 0.30 + 0.37 = 0.67 um, its strap 0.165 um lower:
# 0.835 um; above it the poly bar at 0.19 um and the gate's contact and pad, 0.75 um: 0.94 um.
# Height: 0.835 + 2.52 + 0.94 + 2 x 0.57 = 5.435 um.
test layout-1.2 {the printed size equals the hand calculation} -body {
    lassign [run_danis layout [file join $::cases one_cell.tcl] $dir] status out
    regexp {drew stk_n_a_n2_f1_w6\s+(\S+) x\s+(\S+) um} $out -> w h
    list $w $h
} -result {2.310 5.435}
test layout-1.3 {ports D G S B in that order on metal 1, and n1 on the diffusion} -body {
    mag_labels [file join $dir mag stk_n_a_n2_f1_w6.mag]
} -result {{n1 ndiff 0} {D metal1 1} {G metal1 2} {S metal1 3} {B metal1 4}}
test layout-1.4 {a topology B cell of one finger is drawn; its one n1 region has no contact} -setup {
    set bdir [scratch layout-b]
} -body {
    lassign [run_danis layout [file join $::cases topology_b.tcl] $bdir] status out
    list $status [mag_labels [file join $bdir mag stk_n_b_n2_f1_w6.mag]]
} -result {0 {{n1 ndiff 0} {D metal1 1} {G metal1 2} {S metal1 3} {B metal1 4}}}
# Issue 9, item 5: more than eight copies in rows, the ports once, on the bottom row.
test layout-1.6 {nine copies in two rows: drawn as the area model says, ports D G S B once} -setup {
    set rdir [scratch layout-rows]
} -body {
    lassign [run_danis layout [file join $::cases rows.tcl] $rdir] status out
    regexp {drew stk_n_b_n2_f2_w2_m9\s+(\S+) x\s+(\S+) um} $out -> w h
    set labels [mag_labels [file join $rdir mag stk_n_b_n2_f2_w2_m9.mag]]
    lassign [danis::area::outline {device nfet_01v8 n 2 f 2 w 2 topology B copies 9}] mw mh
    list $status [expr {abs($w - $mw) < 1e-6 && abs($h - $mh) < 1e-6}] \
        [lsearch -all -inline -not -index 2 $labels 0] [llength [lsearch -all -index 0 -glob $labels n1_c*]]
} -result {0 1 {{D metal1 1} {G metal1 2} {S metal1 3} {B metal1 4}} 9}
test layout-1.5 {Magic missing from PATH is an error} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    lassign [run_danis layout [file join $::cases one_cell.tcl] [scratch layout-nomagic]] status out
    list $status [string match {*Magic failed*} $out]
} -cleanup {
    set ::env(PATH) $saved
} -result {1 1}

cleanupTests
