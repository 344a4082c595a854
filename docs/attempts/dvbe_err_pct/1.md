# dvbe_err_pct, attempt 1: 30 nA

A 1 : 8 pair of pnp_05v5_W0p68L0p68 (one Q1, eight instances of Q8) fed 30 nA each side, schematic, five
process corners with nominal R and C at -40, 27 and 125 C (`tclsh tools/pnp_devices.tcl`, 2026-12-25):
dVBE lies 3.17 % (sf, 125 C) to 4.15 % (fs, 27 C) above (kT/q) ln 8, over the row's 3 % at every point.
The card's emission coefficient NF = 1.028 alone puts it 2.8 % above.
