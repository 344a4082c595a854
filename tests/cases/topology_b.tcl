# A cell in topology B, which the generator does not draw yet.
cell {device nfet_01v8 n 2 w 6 topology B}
