# Tests of the guard ring query: its geometry (danis::ring, in tclsh) and the query itself (`danis ring`,
# which runs Magic on a layout). The layouts of tests/cases/ring hold one or two instances of the kit's
# PNP cell pnp_05v5_W3p40L3p40 (6.70 um square) and a psubdiff ring 0.40 um beyond them, 0.41 um wide,
# or that ring with one fault. The array that `make bor18` draws must pass (a missing file fails).
source [file join [file dirname [info script]] setup.tcl]
package require danis::ring

set rcases [file join $::cases ring]

# The query on a case; returns {status verdict-line}.
proc query {path} {
    lassign [run_danis ring $path] status out
    list $status [lsearch -inline -regexp [split $out \n] {^ring: }]
}

# Geometry, in grid steps of 5 nm: a box 0..100 and a ring of four rectangles from -30 to 130, 10 wide.
set box {0 0 100 100}
set ring {{-30 -30 130 -20} {-30 120 130 130} {-30 -20 -20 120} {120 -20 130 120}}
test ring-1.1 {a whole ring is closed} -body {
    dict get [danis::ring::enclose $ring $box] closed
} -result 1
test ring-1.2 {a ring with a gap of one grid step in its left side is open there} -body {
    set r [danis::ring::enclose [list {*}[lrange $ring 0 1] {-30 -20 -20 50} {-30 51 -20 120} [lindex $ring 3]] $box]
    list [dict get $r closed] [dict get $r sides] [lindex [dict get $r exit] 2]
} -result {0 {left {{0.25 0.255}} bottom {} right {} top {}} left}
test ring-1.3 {a ring whose sides miss each other by one grid step at a corner is open} -body {
    set r [danis::ring::enclose [list {-30 -30 130 -20} {-30 120 130 130} {-30 -20 -20 120} {120 -19 130 120}] $box]
    list [dict get $r closed] [dict get $r sides]
} -result {0 {left {} bottom {} right {} top {}}}
test ring-1.4 {no tap at all is open on every side} -body {
    dict get [danis::ring::enclose {} $box] sides
} -result {left {{0.0 0.5}} bottom {{0.0 0.5}} right {{0.0 0.5}} top {{0.0 0.5}}}
test ring-1.5 {the rectangles' order does not matter} -body {
    list [dict get [danis::ring::enclose [lreverse $ring] $box] closed] \
        [dict get [danis::ring::enclose [lreverse [lrange $ring 0 2]] $box] closed]
} -result {1 0}
test ring-1.6 {magrects reads magscale 1 2 as grid steps and no magscale as lambda (two steps)} -body {
    set text "magic\ntech sky130A\n<< psubdiff >>\nrect 0 0 10 20\n<< end >>\n"
    set half "magic\ntech sky130A\nmagscale 1 2\n<< psubdiff >>\nrect 0 0 10 20\n<< end >>\n"
    list [danis::ring::magrects $text psubdiff] [danis::ring::magrects $half psubdiff]
} -result {{psubdiff {{0 0 20 40}}} {psubdiff {{0 0 10 20}}}}
test ring-1.7 {magrects: a text that is not a whole Magic layout fails} -body {
    list [catch {danis::ring::magrects "tech sky130A\n<< end >>\n" psubdiff} a] $a \
        [catch {danis::ring::magrects "magic\n<< psubdiff >>\nrect 0 0 1 1\n" psubdiff} b] $b
} -result {1 {not a Magic layout: the first line is "tech sky130A", not "magic"} 1 {not a whole Magic layout: no "<< end >>" line}}

# The query on layouts, in Magic.
test ring-2.1 {a whole ring passes} -body {
    query [file join $rcases whole.mag]
} -result {0 {ring: pass whole: a closed p+ tap ring (4 rectangles of psubdiff and psubdiffcont) encloses 1 PNP device, x = 0.000 to 6.700 um, y = 0.000 to 6.700 um}}
test ring-2.2 {a gap of one grid step (5 nm) in the left side fails, named} -body {
    query [file join $rcases gap_grid.mag]
} -match glob -result {1 {ring: FAIL gap_grid: no p+ tap ring closes around 1 PNP device *: no psubdiff beyond the left side over y = 3.000 to 3.005 um; *left side at (-0.812, 3.002) um}}
test ring-2.3 {a gap of the least tap spacing (0.27 um) fails, named} -body {
    query [file join $rcases gap_space.mag]
} -match glob -result {1 {ring: FAIL gap_space: *no psubdiff beyond the left side over y = 3.000 to 3.270 um*}}
test ring-2.4 {a gap of one grid step at a corner fails} -body {
    query [file join $rcases gap_corner.mag]
} -match glob -result {1 {ring: FAIL gap_corner: no p+ tap ring closes around *right side at (7.513, -0.398) um}}
test ring-2.5 {a ring missing its right side fails, named} -body {
    query [file join $rcases no_side.mag]
} -match glob -result {1 {ring: FAIL no_side: *no psubdiff beyond the right side over y = 0.000 to 6.700 um*}}
test ring-2.6 {a ring of n+ tap fails as the wrong type} -body {
    query [file join $rcases ntap.mag]
} -match glob -result {1 {ring: FAIL ntap: no p+ tap ring *an n+ tap ring (nsubdiff) encloses them, the wrong type for a substrate guard ring}}
test ring-2.7 {a missing layout file fails} -body {
    query [file join $rcases nothere.mag]
} -match glob -result {1 {ring: FAIL no layout file */nothere.mag}}
test ring-2.8 {a garbled layout file fails, naming its line} -body {
    query [file join $rcases garbled.mag]
} -match glob -result {1 {ring: FAIL */garbled.mag: line 7: a rect of psubdiff does not parse: "rect -162 -80 -80"}}
test ring-2.9 {a ring around no PNP device fails} -body {
    query [file join $rcases no_device.mag]
} -match glob -result {1 {ring: FAIL no_device holds no instance of a kit PNP cell*}}
# Two devices: the outline is the union of both, whichever instance the file lists first.
test ring-2.10 {a ring around two devices passes, in either order of the instances} -body {
    list [query [file join $rcases two_ab.mag]] [query [file join $rcases two_ba.mag]]
} -match glob -result {{0 {ring: pass two_ab: * 2 PNP devices, x = 0.000 to 13.140 um*}} {0 {ring: pass two_ba: * 2 PNP devices, x = 0.000 to 13.140 um*}}}
test ring-2.11 {a ring around only the first or only the second of two devices fails} -body {
    list [lindex [query [file join $rcases two_one.mag]] 0] [lindex [query [file join $rcases two_one_rev.mag]] 0]
} -result {1 1}
test ring-2.12 {the array that make bor18 draws passes} -body {
    query [file join $::root build bor18 mag bor18_pnp.mag]
} -result {0 {ring: pass bor18_pnp: a closed p+ tap ring (20 rectangles of psubdiff and psubdiffcont) encloses 40 PNP devices, x = 0.000 to 30.020 um, y = 0.000 to 18.860 um}}
test ring-2.13 {Magic missing from PATH fails} -setup {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
} -body {
    lindex [run_danis ring [file join $rcases whole.mag]] 0
} -cleanup {
    set ::env(PATH) $saved
} -result 1

cleanupTests
