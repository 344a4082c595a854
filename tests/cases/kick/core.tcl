# Writes core.spice beside this script: bor18_ref without RDY, each stack cut to one copy of its
# devices at the copies' summed width, resistors and the PNP array as built.
#   tclsh tests/cases/kick/core.tcl   (after make bor18)
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
set spice [file join $root build bor18 spice]

proc read_text {path} {
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

# the reference's instances, RDY's left out
set instances {}
set inside 0
foreach line [split [read_text [file join $root designs bor18 bor18_ref.spice]] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq ".subckt"} {
        set inside 1
    } elseif {[string match .ends* [lindex $words 0]]} {
        set inside 0
    } elseif {$inside && [string match X* [lindex $words 0]]
            && ![string match rdy_* [lindex $words end]] && ![string match res_rd* [lindex $words end]]} {
        lappend instances $line
    }
}

# each cell once
set out [list "* the start-up's kick: bor18_ref's core, amplifier and start-up, RDY left out;" \
    "* written by tests/cases/kick/core.tcl from build/bor18/spice and designs/bor18/bor18_ref.spice"]
foreach cell [lsort -unique [lmap line $instances {lindex $line end}]] {
    set lines [lsearch -all -inline -not [split [read_text [file join $spice $cell.spice]] \n] {\**}]
    set lines [lsearch -all -inline -not $lines {}]
    if {[string match res_* $cell] || $cell eq "bor18_pnp"} {
        lappend out {*}$lines
        continue
    }
    set copies [llength [lsort -unique [regexp -all -inline {_c\d+\M} [join $lines \n]]]]
    if {$copies == 0} {
        set copies 1
    }
    lappend out [lindex $lines 0]
    foreach line [lsearch -all -inline $lines X*] {
        set name [lindex $line 0]
        if {[regexp {_c(\d+)$} $name -> copy] && $copy != 1} continue
        regsub {_c1 } $line { } line
        regsub -all {_c1\M} $line {} line
        regexp {w=([0-9.]+)} $line -> width
        regsub {w=[0-9.]+} $line "w=[format %g [expr {$width * $copies}]]" line
        lappend out $line
    }
    lappend out .ends
}
lappend out ".subckt core VDD VSS VREF" {*}$instances ".ends core"

set fh [open [file join $here core.spice] w]
puts $fh [join $out \n]
close $fh
