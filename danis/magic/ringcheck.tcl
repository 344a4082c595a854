# danis/magic/ringcheck.tcl -- the guard ring query: is a closed p+ substrate tap ring drawn around the
# PNP devices of a layout? Run inside Magic with the kit's rc file:
#   DANIS_RING=build/bor18/mag/bor18_pnp.mag \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc danis/magic/ringcheck.tcl
# It loads the layout in Magic, takes the devices' outline from the instances of the kit's PNP cells
# (danis::pnp's list), reads the layout's own tap paint, and asks danis::ring whether the p+ tap
# (psubdiff and its contacts) closes around that outline. It prints one line,
#   ring: pass CELL: ...   or   ring: FAIL CELL: ...
# and exits 0 on a closed ring, 1 on anything else: a gap, a missing side, a ring of the wrong tap
# type, no device, a missing, unreadable or garbled file, or an error of its own.

set here [file dirname [file normalize [info script]]]
source [file join $here .. pnp.tcl]
source [file join $here .. ring.tcl]

namespace eval ::danis::magic::ring {
    # Tap layers of each type, as Magic writes them.
    variable ptap {psubdiff psubdiffcont}
    variable ntap {nsubdiff nsubdiffcont}
}

# Query the layout at path; return the words of a pass, or raise an error with those of a failure.
proc ::danis::magic::ring::query {path} {
    variable ptap
    variable ntap
    if {![file isfile $path]} {
        error "no layout file $path"
    }
    if {![file readable $path]} {
        error "the layout file $path is not readable"
    }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    if {[catch {::danis::ring::magrects $text [concat $ptap $ntap]} rects]} {
        error "$path: $rects"
    }
    set name [file rootname [file tail $path]]
    cd [file dirname [file normalize $path]]
    load $name -silent
    # The devices: every instance of a kit PNP cell, whose outline is its bounding box.
    set cells $::danis::pnp::cells
    set box {}
    set count 0
    foreach inst [cellname list childinst $name] {
        if {[instance list celldef $inst] ni $cells} continue
        select cell $inst
        lassign [box values] x1 y1 x2 y2
        select clear
        incr count
        if {$box eq ""} {
            set box [list $x1 $y1 $x2 $y2]
        } else {
            lassign $box a b c d
            set box [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] \
                [expr {max($d, $y2)}]]
        }
    }
    if {$count == 0} {
        error "$name holds no instance of a kit PNP cell ([join $cells {, }])"
    }
    set p [concat {*}[lmap layer $ptap {dict get $rects $layer}]]
    set n [concat {*}[lmap layer $ntap {dict get $rects $layer}]]
    set result [::danis::ring::enclose $p $box]
    set devices [expr {$count == 1 ? "1 PNP device" : "$count PNP devices"}]
    lassign [lmap v $box {expr {$v / double($::danis::ring::perum)}}] x1 y1 x2 y2
    set where [format "x = %.3f to %.3f um, y = %.3f to %.3f um" $x1 $x2 $y1 $y2]
    if {[dict get $result closed]} {
        return "$name: a closed p+ tap ring ([llength $p] rectangles of [join $ptap { and }]) encloses\
            $devices, $where"
    }
    set words "no p+ tap ring closes around $devices ($where): [::danis::ring::describe $result psubdiff]"
    if {[llength $n] > 0 && [dict get [::danis::ring::enclose $n $box] closed]} {
        append words "; an n+ tap ring (nsubdiff) encloses them, the wrong type for a substrate guard ring"
    }
    error "$name: $words"
}

if {[catch {
    if {![info exists ::env(DANIS_RING)]} {
        error "DANIS_RING names no layout file"
    }
    set words [::danis::magic::ring::query $::env(DANIS_RING)]
} err]} {
    puts "ring: FAIL $err"
    flush stdout
    exit 1
}
puts "ring: pass $words"
flush stdout
quit -noprompt
