# danis::tables -- the layout tables (step 3): what the drawn stacks add in parasitics and area.
#
# For each cell, from the flat netlist that `signoff extract signoff/stacks.toml CELL` writes
# (build/extracted/CELL.spice, wiring capacitances between nets):
#   in_C     the wiring capacitance on G: the sum of every capacitance between G and another net
#   spread   max - min over mean, in %, of the total capacitance of the internal nodes n1 .. nN-1
#            (0 where there is one internal node)
#   cvss     the capacitance to the bulk net B (VSS for nfet) of G and of every internal node
#   area     the drawn outline (danis::area, which equals the generator's)
# and from ngspice on the cell's schematic:
#   cgg      the intrinsic gate capacitance, the sum of the model's cgg over the regular devices at
#            abs(Vgs) = 1.8 V, Vds = 0 (every device in inversion), tt, 27 C
# Each figure is also given over the minimum device's (stk_n_a_n1_f1_w1 or its pfet twin).

package require danis::desc
package require danis::area
package require danis::spice
package require danis::util
package require danis::table
package require danis::char

namespace eval ::danis::tables {
    namespace export extracted figures
    variable extractdir build/extracted
    # The cell list whose cells the tables may read.
    variable library designs/stacks/cells.tcl
}

# Fail unless the cell is one of the library's: the extracted netlists are signoff's of those cells.
proc ::danis::tables::in_library {cell} {
    variable library
    set names [lmap p [::danis::desc::read_list $library] {::danis::desc::cellname $p}]
    if {$cell ni $names} {
        error "danis: $cell is not a cell of the library $library"
    }
}

# Read a flat extracted netlist: a dict with ports, devices (count) and caps ({a b} -> F, summed).
proc ::danis::tables::extracted {cell {dir ""}} {
    variable extractdir
    if {$dir eq ""} {set dir $extractdir}
    set path [file join $dir $cell.spice]
    if {![file readable $path]} {
        error "danis: the extracted netlist $path is missing; run `signoff extract signoff/stacks.toml $cell`"
    }
    set ports {}
    set devices 0
    set caps [dict create]
    set inside 0
    set ended 0
    set number 0
    foreach line [split [::danis::util::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match "\\**" $line]} continue
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        switch -glob -- [lindex $fields 0] {
            .subckt {
                if {[lindex $fields 1] ne [string tolower $cell]} {
                    error "danis: $path line $number: subcircuit [lindex $fields 1], not $cell"
                }
                set ports [lrange $fields 2 end]
                set inside 1
            }
            .ends {
                set ended 1
                set inside 0
            }
            x* {
                incr devices
            }
            c* {
                lassign $fields name a b value
                if {[llength $fields] != 4 || ![string is double -strict $value] || $value < 0} {
                    error "danis: $path line $number: a capacitor that cannot be read: $line"
                }
                set key [lsort [list $a $b]]
                dict set caps $key [expr {[expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}] + $value}]
            }
            r* {}
            default {
                error "danis: $path line $number: a line that cannot be read: $line"
            }
        }
    }
    if {[llength $ports] == 0 || !$ended} {
        error "danis: $path holds no whole subcircuit $cell"
    }
    return [dict create ports $ports devices $devices caps $caps]
}

# Total capacitance between net and every other net, and between net and one other net.
proc ::danis::tables::total {caps net} {
    set sum 0.0
    dict for {key value} $caps {
        if {$net in $key && [lindex $key 0] ne [lindex $key 1]} {
            set sum [expr {$sum + $value}]
        }
    }
    return $sum
}

proc ::danis::tables::between {caps a b} {
    set key [lsort [list $a $b]]
    return [expr {[dict exists $caps $key] ? [dict get $caps $key] : 0.0}]
}

# The wiring figures of one cell: in_C, spread (%), cvss, area (um2).
proc ::danis::tables::wiring {params {dir ""}} {
    set p [::danis::desc::normalize $params]
    set cell [::danis::desc::cellname $p]
    in_library $cell
    set x [extracted $cell $dir]
    set caps [dict get $x caps]
    set internal {}
    for {set i 1} {$i < [dict get $p n]} {incr i} {
        lappend internal n$i
    }
    set totals [lmap node $internal {total $caps $node}]
    set spread 0.0
    if {[llength $totals] > 1} {
        set sum 0.0
        foreach t $totals {set sum [expr {$sum + $t}]}
        set mean [expr {$sum / [llength $totals]}]
        set spread [expr {100.0 * ([tcl::mathfunc::max {*}$totals] - [tcl::mathfunc::min {*}$totals]) / $mean}]
    }
    set cvss [between $caps g b]
    foreach node $internal {
        set cvss [expr {$cvss + [between $caps $node b]}]
    }
    return [dict create in_c [total $caps g] spread $spread cvss $cvss area [::danis::area::um2 $p]]
}

# The cgg deck of a list of cells (all of one device): each cell's schematic at abs(Vgs) = 1.8 V,
# Vds = 0; prints cgg_CELL, the sum over its regular devices.
proc ::danis::tables::cgg_deck {cells spicedir} {
    set device [dict get [lindex $cells 0] device]
    set s [expr {[string match p* $device] ? -1 : 1}]
    set lines [list "* danis::tables: intrinsic gate capacitance of the stacks of $device, tt, 27 C" \
        ".lib [::danis::char::library] tt"]
    set measures {}
    set expect {}
    foreach p $cells {
        set cell [::danis::desc::cellname $p]
        lappend lines ".include [file normalize [file join $spicedir $cell.spice]]" \
            "X_$cell 0 g 0 0 $cell"
        set terms {}
        set text [::danis::util::read_file [file join $spicedir $cell.spice]]
        foreach {- inst} [regexp -all -inline -line {^(XM\S+)} $text] {
            lappend terms "@m.x_$cell.[string tolower $inst].m[::danis::desc::kitdevice $device]\[cgg\]"
        }
        if {[llength $terms] == 0} {
            error "danis: the schematic of $cell has no regular device"
        }
        lappend measures "let c = [join $terms { + }]" "echo \"cgg_$cell = \$&c\""
        lappend expect cgg_$cell
    }
    lappend lines "VG g 0 [expr {$s * 1.8}]" ".control" "set num_threads=1" "option temp=27" "op" \
        {*}$measures ".endc" ".end"
    return [dict create deck [join $lines \n]\n expect $expect]
}

# Every figure of every cell: a dict cell -> figure dict. Cells are description dicts.
proc ::danis::tables::figures {cells spicedir workers} {
    set bydevice [dict create]
    foreach p $cells {
        dict lappend bydevice [dict get $p device] $p
    }
    set jobs {}
    dict for {device list} $bydevice {
        set d [cgg_deck $list $spicedir]
        lappend jobs [dict create name cgg_$device deck [dict get $d deck] expect [dict get $d expect]]
    }
    set cgg [dict create]
    foreach r [::danis::spice::run_many $jobs -j $workers] {
        set cgg [dict merge $cgg $r]
    }
    set out [dict create]
    foreach p $cells {
        set cell [::danis::desc::cellname $p]
        dict set out $cell [dict merge [wiring $p] [dict create cgg [dict get $cgg cgg_$cell]]]
    }
    return $out
}

package provide danis::tables 0.1
