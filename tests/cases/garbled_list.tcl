# A cell list whose last line is cut off: not a valid Tcl list.
cell {device nfet_01v8 n 2 w 6}
cell {device nfet_01v8 n 3 w 6
