# danis/magic/reslayout.tcl -- draws every resistor of a list into .mag and .gds files.
# Run inside Magic with the kit's rc file:
#   DANIS_RES=designs/bor18/res.tcl DANIS_OUT=build/bor18 \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc danis/magic/reslayout.tcl
# Writes DANIS_OUT/mag/NAME.mag and DANIS_OUT/gds/NAME.gds, and prints one line a resistor.
# Any error ends Magic with exit status 1, so that make stops.

source [file join [file dirname [file normalize [info script]]] res.tcl]

proc ::danis::magic::res::build {path out} {
    set list [::danis::res::read_list $path]
    set out [file normalize $out]
    file mkdir [file join $out mag] [file join $out gds]
    # Magic names a cell after the path it is saved under: save from inside the folder.
    cd [file join $out mag]
    foreach d $list {
        set name [dict get $d name]
        file delete -force $name.mag
        load $name -silent
        lassign [draw $d] x0 y0 x1 y1
        save $name
        gds write [file join $out gds $name]
        puts [format "danis: drew %-22s %6.3f x %6.3f um" $name [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }
}

if {[catch {
    ::danis::magic::res::build $::env(DANIS_RES) $::env(DANIS_OUT)
} err]} {
    puts stderr "danis: layout failed: $err"
    exit 1
}
quit -noprompt
