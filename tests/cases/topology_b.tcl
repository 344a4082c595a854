# A cell in topology B, one finger: an end dummy at each end.
cell {device nfet_01v8 n 2 w 6 topology B}
