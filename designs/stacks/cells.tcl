# The stacks library: the cells that DANIS's layout generator draws and signoff/stacks.toml signs off.
# One line a cell, in the keys of danis::desc (device, n, f, w in Wmin, lunit in um, topology, copies).
# Read as data by danis::desc::read_list; the cell names follow from the keys.
# The study's set (the reference document's Section IV): nfet_01v8 and pfet_01v8, topologies A and B,
# N = 2 to 4, one to three fingers, 6 x Wmin a device (fingers of 6, 3 and 2 x Wmin); and the units.

# Unit devices: N = 1, one finger of Wmin.
cell {device nfet_01v8 n 1 w 1}
cell {device pfet_01v8 n 1 w 1}

# One device of 6 x Wmin, the reference of the stacks below.
cell {device nfet_01v8 n 1 w 6}
cell {device pfet_01v8 n 1 w 6}


# nfet_01v8, topology A.
cell {device nfet_01v8 n 2 f 1 w 6 topology A}
cell {device nfet_01v8 n 2 f 2 w 3 topology A}
cell {device nfet_01v8 n 2 f 3 w 2 topology A}
cell {device nfet_01v8 n 3 f 1 w 6 topology A}
cell {device nfet_01v8 n 3 f 2 w 3 topology A}
cell {device nfet_01v8 n 3 f 3 w 2 topology A}
cell {device nfet_01v8 n 4 f 1 w 6 topology A}
cell {device nfet_01v8 n 4 f 2 w 3 topology A}
cell {device nfet_01v8 n 4 f 3 w 2 topology A}

# nfet_01v8, topology B.
cell {device nfet_01v8 n 2 f 1 w 6 topology B}
cell {device nfet_01v8 n 2 f 2 w 3 topology B}
cell {device nfet_01v8 n 2 f 3 w 2 topology B}
cell {device nfet_01v8 n 3 f 1 w 6 topology B}
cell {device nfet_01v8 n 3 f 2 w 3 topology B}
cell {device nfet_01v8 n 3 f 3 w 2 topology B}
cell {device nfet_01v8 n 4 f 1 w 6 topology B}
cell {device nfet_01v8 n 4 f 2 w 3 topology B}
cell {device nfet_01v8 n 4 f 3 w 2 topology B}

# pfet_01v8, topology A.
cell {device pfet_01v8 n 2 f 1 w 6 topology A}
cell {device pfet_01v8 n 2 f 2 w 3 topology A}
cell {device pfet_01v8 n 2 f 3 w 2 topology A}
cell {device pfet_01v8 n 3 f 1 w 6 topology A}
cell {device pfet_01v8 n 3 f 2 w 3 topology A}
cell {device pfet_01v8 n 3 f 3 w 2 topology A}
cell {device pfet_01v8 n 4 f 1 w 6 topology A}
cell {device pfet_01v8 n 4 f 2 w 3 topology A}
cell {device pfet_01v8 n 4 f 3 w 2 topology A}

# pfet_01v8, topology B.
cell {device pfet_01v8 n 2 f 1 w 6 topology B}
cell {device pfet_01v8 n 2 f 2 w 3 topology B}
cell {device pfet_01v8 n 2 f 3 w 2 topology B}
cell {device pfet_01v8 n 3 f 1 w 6 topology B}
cell {device pfet_01v8 n 3 f 2 w 3 topology B}
cell {device pfet_01v8 n 3 f 3 w 2 topology B}
cell {device pfet_01v8 n 4 f 1 w 6 topology B}
cell {device pfet_01v8 n 4 f 2 w 3 topology B}
cell {device pfet_01v8 n 4 f 3 w 2 topology B}

# The generator's range beyond the study: eight deep, four fingers, copies, 1 um and lvt units.
cell {device nfet_01v8 n 8 f 4 w 16}
cell {device pfet_01v8 n 8 f 4 w 1 topology B lunit 1}
cell {device pfet_01v8 n 3 f 2 w 4 copies 3 lunit 1}
cell {device nfet_01v8 n 1 f 4 w 2 topology B copies 2}
cell {device nfet_01v8_lvt n 2 f 1 w 1}
cell {device pfet_01v8_lvt n 2 f 3 w 8 lunit 0.35 topology B}

# More than eight copies: two rows of eight, joined by the lanes of metal 2 (the matching devices of
# bor18's reference are of this kind).
cell {device pfet_01v8 n 4 f 1 w 8 lunit 1 copies 16}

# The long units: 4 um of each device, and fingers of 32 x Wmin, the widest, in one row and in two
# rows of five copies (the kind that bor18's sized sources take).
cell {device nfet_01v8 n 2 f 1 w 32 lunit 4}
cell {device pfet_01v8 n 2 f 2 w 8 lunit 4 topology B}
cell {device pfet_01v8 n 2 f 1 w 32 lunit 4 copies 10}
