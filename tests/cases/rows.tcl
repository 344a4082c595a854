# A cell of nine copies, drawn in two rows (five and four): layout-1.6.
cell {device nfet_01v8 n 2 f 2 w 2 topology B copies 9}
