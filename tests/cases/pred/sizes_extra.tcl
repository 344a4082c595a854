# Test input of tests/pred.test: the example size record with a line that no spec lists.
# Size record: written by `danis size designs/examples/sources.tcl` (danis::size); generated, not edited.
# The netlist writer and the layout generator read this record, never the spec. Each line is
# a source and its stack: finger width w in Wmin, fingers f, depth n, unit length in um.
size src_slow {device pfet_01v8 n 4 f 1 w 8 lunit 1 topology A copies 1 kit sky130A}
size src_tail {device nfet_01v8 n 5 f 1 w 1 lunit 0.15 topology A copies 2 kit sky130A}
# mir_half mirrors src_tail: 1 device to 2 (ratio 0.5)
size mir_half {device nfet_01v8 n 5 f 1 w 1 lunit 0.15 topology A copies 1 kit sky130A}
size src_load {device pfet_01v8 n 1 f 1 w 1 lunit 1 topology A copies 1 kit sky130A}
size src_extra {device nfet_01v8 n 2 f 1 w 1 lunit 1 topology A copies 1 kit sky130A}
