# The PNP array of bor18's reference (architecture, section 5.2), read as data by danis::pnp::read.
# The layout generator (danis/magic/pnp.tcl) and the netlist writer (danis/pnpnet.tcl) both draw
# from this description.
#   device   pnp_05v5_W3p40L3p40: at 100 nA and 1 uA its dVBE lies 1.0 to 1.8 % above kT/q ln 8 at
#            every corner and temperature; pnp_05v5_W0p68L0p68 lies 3.2 to 5.6 % above (R22)
#   current  the design emitter current of Q1, and of Q8's eight devices together: 100 nA
#   grid     top row first: Q1 (1) at the centre, the eight devices of Q8 (8) around it, a ring of
#            16 dummies (D) around those; Q1 and Q8 share their centroid
pnp_array {
    name     bor18_pnp
    device   pnp_05v5_W3p40L3p40
    current  100e-9
    grid {
        {D D D D D}
        {D 8 8 8 D}
        {D 8 1 8 D}
        {D 8 8 8 D}
        {D D D D D}
    }
}
