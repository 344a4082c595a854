# A cell list with one good cell and one bad one (a width not on the list): nothing may be written.
cell {device nfet_01v8 n 1 w 1}
cell {device nfet_01v8 n 2 w 5}
