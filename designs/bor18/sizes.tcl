# Size record: written by `danis size designs/bor18/sources.tcl` (danis::size); generated, not edited.
# The netlist writer and the layout generator read this record, never the spec. Each line is
# a source and its stack: finger width w in Wmin, fingers f, depth n, unit length in um.
size ref_p1 {device pfet_01v8 n 2 f 1 w 16 lunit 4 topology A copies 23 kit sky130A}
# ref_p2 mirrors ref_p1: 23 devices to 23 (ratio 1)
size ref_p2 {device pfet_01v8 n 2 f 1 w 16 lunit 4 topology A copies 23 kit sky130A}
# ref_p3 mirrors ref_p1: 12 devices to 23 (ratio 0.5)
size ref_p3 {device pfet_01v8 n 2 f 3 w 16 lunit 4 topology A copies 4 kit sky130A}
# ref_pb mirrors ref_p1: 3 devices to 23 (ratio 0.125)
size ref_pb {device pfet_01v8 n 2 f 1 w 16 lunit 4 topology A copies 3 kit sky130A}
# ref_ps mirrors ref_p1: 1 device to 23 (ratio 0.035)
size ref_ps {device pfet_01v8 n 2 f 1 w 16 lunit 4 topology A copies 1 kit sky130A}
# ref_pu mirrors ref_p1: 1 device to 23 (ratio 0.035)
size ref_pu {device pfet_01v8 n 2 f 1 w 16 lunit 4 topology A copies 1 kit sky130A}
size amp_nb {device nfet_01v8 n 2 f 1 w 2 lunit 1 topology A copies 1 kit sky130A}
# amp_nt mirrors amp_nb: 1 device to 1 (ratio 1)
size amp_nt {device nfet_01v8 n 2 f 1 w 2 lunit 1 topology A copies 1 kit sky130A}
size amp_pl {device pfet_01v8 n 7 f 1 w 16 lunit 1 topology A copies 10 kit sky130A}
# amp_po mirrors amp_pl: 10 devices to 10 (ratio 1)
size amp_po {device pfet_01v8 n 7 f 1 w 16 lunit 1 topology A copies 10 kit sky130A}
# rdy_nt mirrors amp_nb: 2 devices to 1 (ratio 2)
size rdy_nt {device nfet_01v8 n 2 f 1 w 2 lunit 1 topology A copies 2 kit sky130A}
# rdy_po mirrors ref_p1: 3 devices to 23 (ratio 0.14)
size rdy_po {device pfet_01v8 n 2 f 1 w 16 lunit 4 topology A copies 3 kit sky130A}
# rdy_ns mirrors amp_nb: 2 devices to 1 (ratio 2)
size rdy_ns {device nfet_01v8 n 2 f 1 w 2 lunit 1 topology A copies 2 kit sky130A}
# rdy_ps mirrors ref_p1: 3 devices to 23 (ratio 0.14)
size rdy_ps {device pfet_01v8 n 2 f 1 w 16 lunit 4 topology A copies 3 kit sky130A}
# cmp_nt mirrors amp_nb: 8 devices to 1 (ratio 8)
size cmp_nt {device nfet_01v8 n 2 f 1 w 2 lunit 1 topology A copies 8 kit sky130A}
size cmp_pl {device pfet_01v8 n 2 f 1 w 32 lunit 1 topology A copies 5 kit sky130A}
# cmp_po mirrors cmp_pl: 5 devices to 5 (ratio 1)
size cmp_po {device pfet_01v8 n 2 f 1 w 32 lunit 1 topology A copies 5 kit sky130A}
# cmp_nd mirrors amp_nb: 1 device to 1 (ratio 1)
size cmp_nd {device nfet_01v8 n 2 f 1 w 2 lunit 1 topology A copies 1 kit sky130A}
# tmr_nb mirrors amp_nb: 1 device to 1 (ratio 1)
size tmr_nb {device nfet_01v8 n 2 f 1 w 2 lunit 1 topology A copies 1 kit sky130A}
size tmr_pd {device pfet_01v8 n 4 f 1 w 1 lunit 1 topology A copies 1 kit sky130A}
# src_delay mirrors tmr_pd: 1 device to 1 (ratio 1)
size src_delay {device pfet_01v8 n 4 f 1 w 1 lunit 1 topology A copies 1 kit sky130A}
