# The resistors of bor18's reference, read as data by danis::res::read_list; drawn (danis/magic/res.tcl)
# and netlisted (danis/resnet.tcl) from these lines. Each is segments x l of one xhigh_po device
# (about 2 kOhm a square): R1 carries dVBE (plus the pair's offset) at 100 nA, R2a and R2b VEB, R3 the
# core's current times 15/29 to make VREF. The lengths flatten VREF over -40 to 125 C in ngspice (which
# applies no temperature coefficient to the body: finding R6) and set it at 0.6 V (schematic runs
# of 2026-12-25). R1 is 1.41 um wide so that its mismatch (4.64 %/sqrt(w l)) stays at 0.2 %.
resistor {name res_r1 device res_xhigh_po_1p41 segments 10 l 37.0}
resistor {name res_r2a device res_xhigh_po_0p35 segments 20 l 39.45}
resistor {name res_r2b device res_xhigh_po_0p35 segments 20 l 39.45}
resistor {name res_r3 device res_xhigh_po_0p35 segments 20 l 36.85}
# RDY's divider: 31 segments from VDD to the tap RH and 24 from RH to VSS, all of one length, so that
# RH is 24/55 of VDD whatever the sheet resistance: RH = VREF (0.6 V) at VDD = 1.375 V, the middle of
# RDY's 1.30 to 1.45 V. 55 segments of 40 um are about 17 MOhm, 0.1 uA at 1.8 V.
resistor {name res_rdh device res_xhigh_po_0p35 segments 31 l 40}
resistor {name res_rdl device res_xhigh_po_0p35 segments 24 l 40}
