# danis/magic/library.tcl -- draws every cell of a cell list into .mag and .gds files.
# Run inside Magic with the kit's rc file:
#   DANIS_CELLS=designs/stacks/cells.tcl DANIS_OUT=build/stacks \
#     magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc danis/magic/library.tcl
# Writes DANIS_OUT/mag/CELL.mag and DANIS_OUT/gds/CELL.gds, and prints one line a cell.
# Any error ends Magic with exit status 1, so that make stops.

source [file join [file dirname [file normalize [info script]]] stack.tcl]

proc ::danis::magic::stack::library {listfile out} {
    set cells [::danis::desc::read_list $listfile]
    # Every cell is checked before the first is drawn, so that a list fails whole.
    foreach params $cells {
        check $params
    }
    set out [file normalize $out]
    file mkdir [file join $out mag] [file join $out gds]
    # Magic names a cell after the path it is saved under: save from inside the folder.
    cd [file join $out mag]
    foreach params $cells {
        set name [::danis::desc::cellname $params]
        file delete -force $name.mag
        load $name -silent
        set bb [draw $params]
        save $name
        gds write [file join $out gds $name]
        lassign $bb x0 y0 x1 y1
        puts [format "danis: drew %-22s %6.3f x %6.3f um" $name [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
    }
}

if {[catch {
    ::danis::magic::stack::library $::env(DANIS_CELLS) $::env(DANIS_OUT)
} err]} {
    puts stderr "danis: layout failed: $err"
    exit 1
}
quit -noprompt
