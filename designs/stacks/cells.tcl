# The stacks library: the cells that DANIS's layout generator draws and signoff/stacks.toml signs off.
# One line a cell, in the keys of danis::desc (device, n, f, w in Wmin, lunit in um, topology, copies).
# Read as data by danis::desc::read_list; the cell names follow from the keys.

# Unit devices: N = 1, one finger of Wmin.
cell {device nfet_01v8 n 1 w 1}
cell {device pfet_01v8 n 1 w 1}

# Topology A, one finger of 6 x Wmin a device, N = 1 to 4.
cell {device nfet_01v8 n 1 w 6}
cell {device nfet_01v8 n 2 w 6}
cell {device nfet_01v8 n 3 w 6}
cell {device nfet_01v8 n 4 w 6}
cell {device pfet_01v8 n 1 w 6}
cell {device pfet_01v8 n 2 w 6}
cell {device pfet_01v8 n 3 w 6}
cell {device pfet_01v8 n 4 w 6}
