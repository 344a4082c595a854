# danis/magic/pnplayout.tcl -- draws a PNP array from its description into .mag and .gds files.
# Run inside Magic with the kit's rc file:
#   DANIS_PNP=designs/bor18/pnp.tcl DANIS_OUT=build/bor18 \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc danis/magic/pnplayout.tcl
# Writes DANIS_OUT/mag/NAME.mag and DANIS_OUT/gds/NAME.gds, and prints one line.
# Any error ends Magic with exit status 1, so that make stops.

source [file join [file dirname [file normalize [info script]]] pnp.tcl]

proc ::danis::magic::pnp::build {path out} {
    set d [::danis::pnp::read $path]
    set name [dict get $d name]
    set out [file normalize $out]
    file mkdir [file join $out mag] [file join $out gds]
    # Magic names a cell after the path it is saved under: save from inside the folder.
    cd [file join $out mag]
    file delete -force $name.mag
    load $name -silent
    set bb [draw $d]
    save $name
    gds write [file join $out gds $name]
    lassign $bb x0 y0 x1 y1
    puts [format "danis: drew %-22s %6.3f x %6.3f um" $name [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
}

if {[catch {
    ::danis::magic::pnp::build $::env(DANIS_PNP) $::env(DANIS_OUT)
} err]} {
    puts stderr "danis: layout failed: $err"
    exit 1
}
quit -noprompt
