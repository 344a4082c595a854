# dvbe_err_pct, attempt 2: 100 nA, and the 2 : 16 array

The same pair at 100 nA (`tclsh tools/pnp_devices.tcl`, 2026-12-25): 3.26 % (sf, 125 C) to 4.08 % (fs, 27 C).
The extracted 2 : 16 common-centroid array bor18_pnp at 100 nA, 15 points (`signoff run
signoff/bor18.toml`, 2026-12-26): 3.19 % (ff, 125 C) to 4.12 % (ss, 27 C). Averaging over more devices
moves no systematic term: the row is missed at every point.
