#!/usr/bin/env tclsh
# tools/card_tc.tcl -- VREF of bor18's reference with the card's resistor temperature coefficient.
#
# ngspice applies no temperature coefficient to the xhigh_po body (finding R6, test char-2.2). This
# runs the reference's schematic (designs/bor18/bor18_ref.spice on build/bor18/spice) at tt, VDD 1.8 V,
# at -40, 27 and 125 C, twice: as ngspice has it, and with every resistor segment lengthened by the
# card's factor 1 + tc1 (T - 25) + tc2 (T - 25)^2 for the body (tc1 = -1.47e-3 - 5e-7 x 2000 Ohm,
# tc2 = 2.7e-6, tnom 25 C: the kit's models_resistors.spice, model resbody), which scales the body's
# resistance as the card would. The heads' own coefficient (tc1 -4.3e-4) is left out: they are under
# 0.1 % of each segment. Prints VREF both ways and the shift, also as it moves the 1.6 V trip point
# (x 1.6 V / VREF).
#   tclsh tools/card_tc.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set cells [lsort [glob -nocomplain -directory [file join $root build bor18 spice] *.spice]]
if {[llength $cells] == 0} {
    puts stderr "card_tc: no cells in build/bor18/spice; run make bor18 first"
    exit 1
}
set dir [file join $root build tools card_tc]
file mkdir $dir

# The card's body factor at temp.
proc factor {temp} {
    set tc1 [expr {-1.47e-3 - 5e-7 * 2000.0}]
    set dt [expr {$temp - 25.0}]
    return [expr {1.0 + $tc1 * $dt + 2.7e-6 * $dt * $dt}]
}

# The cells' text, each xhigh_po segment's l multiplied by f.
proc netlist {f} {
    global cells
    set out {}
    foreach path $cells {
        set fh [open $path r]
        set text [read $fh]
        close $fh
        foreach line [split $text \n] {
            if {[regexp {^(X\S+ \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po_\S+ l=)(\S+)$} $line -> head l]} {
                set line $head[format %.4f [expr {$l * $f}]]
            }
            lappend out $line
        }
    }
    return [join $out \n]
}

# VREF at temp with the resistors scaled by f.
proc vref {temp f tag} {
    global lib root dir
    set path [file join $dir ref_${tag}_$temp.sp]
    set fh [open $path w]
    puts $fh "* VREF of bor18_ref, tt, $temp C, resistors x [format %.4f $f]"
    puts $fh ".lib $lib tt\n.option gmin=1e-18\n.temp $temp"
    puts $fh [netlist $f]
    puts $fh ".include [file join $root designs bor18 bor18_ref.spice]"
    puts $fh "XREF vdd 0 vref rdy rh vbn vf bor18_ref\nXRDH vdd rh 0 res_rdh\nXRDL rh 0 0 res_rdl\nVDD vdd 0 1.8"
    puts $fh ".nodeset v(xref.vg) = 0.8 v(xref.a) = 0.6 v(xref.b) = 0.6 v(vref) = 0.6 v(xref.x) = 1.8 v(xref.su) = 0"
    puts $fh "+ v(xref.vh) = 0.2 v(rdy) = 1.8 v(rh) = 0.771 v(vf) = 0.6 v(xref.a70) = 0.46 v(xref.t2) = 0.2 v(xref.t3) = 0.15 v(xref.vs) = 0.1"
    puts $fh ".control\nset num_threads = 1\noption noopiter\nop\necho \"vref = \$&v(vref)\"\n.endc\n.end"
    close $fh
    if {[catch {exec ngspice -b $path 2>@1} out] || ![regexp -line {^vref = (\S+)$} $out -> v]} {
        error "card_tc: ngspice gave no VREF on $path"
    }
    return $v
}

puts "| temp (C) | body factor | VREF, ngspice (mV) | VREF, card (mV) | shift (mV) | at the 1.6 V trip (mV) |"
puts "|---|---|---|---|---|---|"
foreach temp {-40 27 125} {
    set f [factor $temp]
    set a [vref $temp 1.0 plain]
    set b [vref $temp $f card]
    set d [expr {1000.0 * ($b - $a)}]
    puts [format "| %+d | %.4f | %.2f | %.2f | %+.2f | %+.1f |" $temp $f [expr {1000 * $a}] [expr {1000 * $b}] \
        $d [expr {$d * 1.6 / $a}]]
}
