# Test input of tests/pnp.test: an unknown role X
pnp_array {
    name     t_pnp
    device   pnp_05v5_W0p68L0p68
    current  100e-9
    grid {
        {D D D D D}
        {D 8 8 8 D}
        {D 8 1 X D}
        {D 8 8 8 D}
        {D D D D D}
    }
}
