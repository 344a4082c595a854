# Test input of tests/pnp.test: two devices of Q1 in a 7 x 7 grid, common-centroid
pnp_array {
    name     t_pnp
    device   pnp_05v5_W0p68L0p68
    current  100e-9
    grid {
        {D D D D D D D}
        {D 8 8 8 8 8 D}
        {D 8 D D D 8 D}
        {D 8 1 D 1 8 D}
        {D 8 D D D 8 D}
        {D 8 8 8 8 8 D}
        {D D D D D D D}
    }
}
