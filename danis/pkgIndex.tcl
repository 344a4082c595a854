# Package index of DANIS: one namespace a file.
foreach {pkg file} {
    danis::desc    desc.tcl
    danis::util    util.tcl
    danis::netlist netlist.tcl
    danis::pnp     pnp.tcl
    danis::pnpnet  pnpnet.tcl
    danis::pnpcard pnpcard.tcl
    danis::ring    ring.tcl
    danis::res     res.tcl
    danis::resnet  resnet.tcl
    danis::ladder  ladder.tcl
    danis::headroom headroom.tcl
    danis::trip    trip.tcl
    danis::nodeset nodeset.tcl
    danis::trim    trim.tcl
    danis::por     por.tcl
    danis::block   block.tcl
    danis::top     top.tcl
    danis::spice   spice.tcl
    danis::table   table.tcl
    danis::char    char.tcl
    danis::worst   worst.tcl
    danis::fit     fit.tcl
    danis::pred    pred.tcl
    danis::area    area.tcl
    danis::size    size.tcl
    danis::sizeout sizeout.tcl
    danis::tables  tables.tcl
    danis::tablesreport tablesreport.tcl
    danis::charreport charreport.tcl
} {
    package ifneeded $pkg 0.1 [list source [file join $dir $file]]
}
package ifneeded danis 0.1 [list apply {{dir} {
    foreach pkg {danis::desc danis::util danis::netlist danis::spice danis::table danis::char danis::worst danis::fit danis::pred danis::area danis::size} {
        package require $pkg
    }
    package provide danis 0.1
}} $dir]
