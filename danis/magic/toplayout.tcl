# danis/magic/toplayout.tcl -- draws a top level from its placement and schematic into .mag and .gds
# files. Run inside Magic with the kit's rc file:
#   DANIS_PLACE=designs/bor18/top_place.tcl DANIS_SCHEMATIC=designs/bor18/bor18.spice \
#   DANIS_OUT=build/bor18 \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc danis/magic/toplayout.tcl
# The blocks come from DANIS_OUT/mag; their pins from their netlists beside the schematic or in
# DANIS_OUT/spice. Any error ends Magic with exit status 1.

source [file join [file dirname [file normalize [info script]]] top.tcl]

proc ::danis::magic::top::build {placepath schematic out} {
    set out [file normalize $out]
    set plan [::danis::top::load $placepath $schematic [file join $out mag] [file join $out spice]]
    set name [dict get $plan name]
    file mkdir [file join $out gds]
    # Magic names a cell after the path it is saved under, and finds the subcells there.
    cd [file join $out mag]
    file delete -force $name.mag
    load $name -silent
    lassign [draw $plan] x0 y0 x1 y1
    save $name
    gds write [file join $out gds $name]
    puts [format "danis: drew %-22s %6.3f x %6.3f um" $name [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

if {[catch {
    ::danis::magic::top::build $::env(DANIS_PLACE) $::env(DANIS_SCHEMATIC) $::env(DANIS_OUT)
} err]} {
    puts stderr "danis: layout failed: $err"
    exit 1
}
quit -noprompt
