# Test input of tests/pnp.test: a device of no kit on this machine
pnp_array {
    name     t_pnp
    device   pnp_nokit
    current  100e-9
    grid {
        {D D D D D}
        {D 8 8 8 D}
        {D 8 1 8 D}
        {D 8 8 8 D}
        {D D D D D}
    }
}
