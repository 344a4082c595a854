# vref_sigma_pct, attempt 3: the 2 : 16 array and the 4 um units

The bounds of attempt 1 (ref_p2 1 %, ref_p3 0.5 %, amp_po 0.9 %, as designs/bor18/sources.tcl holds
them) on the 2 : 16 array of pnp_05v5_W0p68L0p68, with ref_p1's group on 2 x 4 um units (23 copies),
8,346 um2 of sized sources. On the extracted reference, 40 samples at tt, 27 C (`signoff run
signoff/bor18.toml -j 8`, 2026-12-26): 0.765 % against 0.75 %. The array's own term is 0.355 %.
