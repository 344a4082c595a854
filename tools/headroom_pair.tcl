#!/usr/bin/env tclsh
# tools/headroom_pair.tcl -- the headroom table of bor18's loop amplifier pair, from the
# characterisation's tables (build/char) and the PNP array's VEB.
#
# For each candidate device of the pair (the stack of designs/bor18/cells.tcl's amp_in1, in each
# device), at every process corner and -40, 27 and 125 C, with VDD = 1.55 V:
#   VEB     of Q1 at 100 nA, from an ngspice run of the array's schematic (build/bor18/spice), nominal R, C
#   VGS     of the pair's stack at 12.5 nA, abs(Vds) 0.3 V, from the tables (danis::fit::vgs_for)
#   tail    = VEB - VGS, the tail's Vds
#   VG      = 1.55 V - VSG of ref_p1 at 200 nA (its diode, from the tables), the gate line's level
#   out     = VG - tail, the output device's Vds
# and prints the least tail and out of each device, and where.
#   tclsh tools/headroom_pair.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root danis]
package require danis
set ::danis::fit::chardir [file join $root build char]

set pair [lsearch -inline -index 1 [lmap p [danis::desc::read_list [file join $root designs bor18 cells.tcl]] \
    {list $p [dict get $p name]}] amp_in1]
set pair [dict remove [lindex $pair 0] name]
set core [lindex [lmap p [danis::desc::read_list [file join $root designs bor18 sizes.tcl]] \
    {if {[dict get $p name] ne "ref_p1"} continue; dict remove $p name}] 0]
set array [file join $root build bor18 spice bor18_pnp.spice]
if {![file readable $array]} {
    puts stderr "headroom_pair: no $array; run make bor18 first"
    exit 1
}
set lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set dir [file join $root build tools headroom_pair]
file mkdir $dir

# VEB of Q1 at 100 nA at a corner and temperature.
proc veb {corner temp} {
    global lib array dir
    set path [file join $dir veb_${corner}_$temp.sp]
    set fh [open $path w]
    puts $fh "* VEB of Q1 at 100 nA, $corner, $temp C\n.lib $lib $corner\n.option gmin=1e-18\n.temp $temp"
    puts $fh ".include $array\nXA e1 e8 0 0 bor18_pnp\nI1 0 e1 100n\nI8 0 e8 100n"
    puts $fh ".control\nset num_threads=1\nop\necho \"veb = \$&v(e1)\"\n.endc\n.end"
    close $fh
    if {[catch {exec ngspice -b $path 2>@1} out] || ![regexp -line {^veb = (\S+)$} $out -> v]} {
        error "headroom_pair: ngspice gave no VEB on $path"
    }
    return $v
}

puts "| device | least tail Vds (V) | where | least output Vds (V) | where |"
puts "|---|---|---|---|---|"
foreach device {nfet_01v8 nfet_01v8_lvt} {
    set p [dict replace $pair device $device]
    set tmin {}
    set omin {}
    foreach corner {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            set e [veb $corner $temp]
            set vgs [danis::fit::vgs_for $p $corner $temp 12.5e-9 0.3]
            set vg [expr {1.55 - [danis::fit::vgs_for $core $corner $temp 200e-9 diode]}]
            set tail [expr {$e - $vgs}]
            set out [expr {$vg - $tail}]
            set where "$corner [format %+d $temp] C"
            if {$tmin eq "" || $tail < [lindex $tmin 0]} {set tmin [list $tail $where]}
            if {$omin eq "" || $out < [lindex $omin 0]} {set omin [list $out $where]}
        }
    }
    puts [format "| %s | %.3f | %s | %.3f | %s |" $device {*}$tmin {*}$omin]
}
