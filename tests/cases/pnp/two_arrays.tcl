# Test input of tests/pnp.test: two arrays in one file
pnp_array {name a device pnp_05v5_W0p68L0p68 current 1e-7 grid {{D D D D D} {D 8 8 8 D} {D 8 1 8 D} {D 8 8 8 D} {D D D D D}}}
pnp_array {name b device pnp_05v5_W0p68L0p68 current 1e-7 grid {{D D D D D} {D 8 8 8 D} {D 8 1 8 D} {D 8 8 8 D} {D D D D D}}}
