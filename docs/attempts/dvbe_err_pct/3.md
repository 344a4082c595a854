# dvbe_err_pct, attempt 3: 1 uA

The same pair at 1 uA (`tclsh tools/pnp_devices.tcl`, 2026-12-25): 4.54 % (sf, -40 C) to 5.49 % (fs, 27 C).
The extracted 2 : 16 array at 1 uA, 15 points (2026-12-26): 3.97 % (ff, -40 C) to 4.63 % (ss, 27 C).
Higher current adds the base and emitter resistances' drop to the NF term. No emitter current brings
the named device within 3 % of (kT/q) ln 8; the row dvbe_card_err_pct, against NF (kT/q) ln 8, is met.
