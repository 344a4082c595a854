# The PNP array of bor18's reference, read as data by danis::pnp::read; the layout generator
# (danis/magic/pnp.tcl) and the netlist writer (danis/pnpnet.tcl) both draw from it.
# Q1 is two devices and Q8 sixteen, so the ratio stays 1 : 8 while each side's IS mismatch averages
# over twice the devices. Q1's pair sits at the centre; 22 dummies close the ring.
# current is the design emitter current of each side, all its devices together.
pnp_array {
    name     bor18_pnp
    device   pnp_05v5_W0p68L0p68
    current  100e-9
    grid {
        {D D D D D D D D}
        {D 8 8 8 8 8 8 D}
        {D 8 8 1 1 8 8 D}
        {D 8 8 8 8 8 8 D}
        {D D D D D D D D}
    }
}
