# danis/magic/blocklayout.tcl -- draws a block from its placement and schematic into .mag and .gds files.
# Run inside Magic with the kit's rc file:
#   DANIS_PLACE=designs/bor18/ref_place.tcl DANIS_SCHEMATIC=designs/bor18/bor18_ref.spice \
#   DANIS_OUT=build/bor18 \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc danis/magic/blocklayout.tcl
# The cells come from DANIS_OUT/mag (layouts) and DANIS_OUT/spice (netlists), as make bor18 writes
# them. Writes DANIS_OUT/mag/NAME.mag and DANIS_OUT/gds/NAME.gds, and prints one line.
# Any error ends Magic with exit status 1, so that make stops.

source [file join [file dirname [file normalize [info script]]] block.tcl]

proc ::danis::magic::block::build {placepath schematic out} {
    set out [file normalize $out]
    set plan [::danis::block::load $placepath $schematic [file join $out mag] [file join $out spice]]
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
    ::danis::magic::block::build $::env(DANIS_PLACE) $::env(DANIS_SCHEMATIC) $::env(DANIS_OUT)
} err]} {
    puts stderr "danis: layout failed: $err"
    exit 1
}
quit -noprompt
