# Test input of tests/pnp.test: bor18's grid with the second device of Q1 one place right: not common-centroid
pnp_array {
    name     t_pnp
    device   pnp_05v5_W0p68L0p68
    current  100e-9
    grid {
        {D D D D D D D D}
        {D 8 8 8 8 8 8 D}
        {D 8 8 1 8 1 8 D}
        {D 8 8 8 8 8 8 D}
        {D D D D D D D D}
    }
}
