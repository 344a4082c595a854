# One cell, for the generator test.
cell {device nfet_01v8 n 2 w 6}
