# Test input of tests/pnp.test: two arrays in one file
pnp_array {name a device pnp_05v5_W3p40L3p40 current 1e-7 grid {{D D D D D} {D 8 8 8 D} {D 8 1 8 D} {D 8 8 8 D} {D D D D D}}}
pnp_array {name b device pnp_05v5_W3p40L3p40 current 1e-7 grid {{D D D D D} {D 8 8 8 D} {D 8 1 8 D} {D 8 8 8 D} {D D D D D}}}
