# The resistors of bor18's reference, read as data by danis::res::read_list; drawn (danis/magic/res.tcl)
# and netlisted (danis/resnet.tcl) from these lines. Each is segments x l of one xhigh_po device
# (about 2 kOhm a square): R1 carries dVBE (plus the pair's offset) at 100 nA, R2a and R2b VEB, R3 the
# core's current times 12/23 to make VREF. The lengths flatten VREF over -40 to 125 C in ngspice (which
# applies no temperature coefficient to the body) and set it at 0.6 V, with the 2 : 16 array of
# pnp_05v5_W0p68L0p68 (schematic runs of 2026-12-26). R1 is 1.41 um wide so that its mismatch
# (4.64 %/sqrt(w l)) stays at 0.2 %.
resistor {name res_r1 device res_xhigh_po_1p41 segments 10 l 40.0}
# R2a is drawn as two cells, 6 and 14 segments: their joint A70 is 7/10 of A (VEB), RDY's sense of a
# sagging reference. At 3/4 it sat 8 mV under VREF at -40 C, where the array's VEB is 786 mV.
resistor {name res_r2ah device res_xhigh_po_0p35 segments 6 l 39.45}
resistor {name res_r2al device res_xhigh_po_0p35 segments 14 l 39.45}
resistor {name res_r2b device res_xhigh_po_0p35 segments 20 l 39.45}
resistor {name res_r3 device res_xhigh_po_0p35 segments 20 l 36.35}
# RDY's divider of VDD, a stand-in of the trim ladder's tap (architecture, section 5.2): the block draws
# RH from its ladder of about 6 MOhm, whose current the budget already holds; the reference's benches
# put these two cells outside bor18_ref, at the ladder's impedance. 12 segments from VDD to RH and 9
# from RH to VSS, all of one length, so that RH is 9/21 of VDD whatever the sheet resistance: RH = VREF
# (0.6 V) at VDD = 1.400 V, inside RDY's 1.30 to 1.45 V. 21 segments of 40 um are about 6.6 MOhm
# (0.27 uA at 1.8 V); RH sees 1.6 MOhm.
resistor {name res_rdh device res_xhigh_po_0p35 segments 12 l 40}
resistor {name res_rdl device res_xhigh_po_0p35 segments 9 l 40}
# RDY's filter of VREF: about 5 MOhm into rdy_cf (about 1 pF), 5 us. The comparator sees VREF as it was
# before a dip: at -40 C a dip to 1.2 V takes VDD under the reference's own floor and VREF sags to
# 0.52 V within 1 us, level with RH (schematic runs of 2026-12-25), and VDD's edge drags VREF down by
# 0.24 V through ref_p3's drain.
resistor {name res_rdf device res_xhigh_po_0p35 segments 17 l 40}
