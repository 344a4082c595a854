# A cell list naming one cell twice.
cell {device nfet_01v8 n 2 w 6}
cell {device nfet_01v8 n 2 w 6 f 1}
