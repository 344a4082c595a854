# Test input of tests/pnp.test: an unknown key
pnp_array {name t_pnp device pnp_05v5_W0p68L0p68 current 100e-9 colour red grid {{D D D} {D 1 D} {D D D}}}
