# A cell list with one good cell and one bad one (depth 9): nothing may be written.
cell {device nfet_01v8 n 1 w 1}
cell {device nfet_01v8 n 9 w 6}
