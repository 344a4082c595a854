* the start-up's kick: bor18_ref's core, amplifier and start-up, RDY left out;
* written by tests/cases/kick/core.tcl from build/bor18/spice and designs/bor18/bor18_ref.spice
.subckt amp_in1 D G S B
XM1 n1 G S B sky130_fd_pr__nfet_01v8 w=67.2 l=1
XM2 n2 G n1 B sky130_fd_pr__nfet_01v8 w=67.2 l=1
XM3 n3 G n2 B sky130_fd_pr__nfet_01v8 w=67.2 l=1
XM4 n4 G n3 B sky130_fd_pr__nfet_01v8 w=67.2 l=1
XM5 n5 G n4 B sky130_fd_pr__nfet_01v8 w=67.2 l=1
XM6 n6 G n5 B sky130_fd_pr__nfet_01v8 w=67.2 l=1
XM7 n7 G n6 B sky130_fd_pr__nfet_01v8 w=67.2 l=1
XM8 D G n7 B sky130_fd_pr__nfet_01v8 w=67.2 l=1
.ends
.subckt amp_in2 D G S B
XM1 n1 G S B sky130_fd_pr__nfet_01v8 w=73.92 l=1
XM2 n2 G n1 B sky130_fd_pr__nfet_01v8 w=73.92 l=1
XM3 n3 G n2 B sky130_fd_pr__nfet_01v8 w=73.92 l=1
XM4 n4 G n3 B sky130_fd_pr__nfet_01v8 w=73.92 l=1
XM5 n5 G n4 B sky130_fd_pr__nfet_01v8 w=73.92 l=1
XM6 n6 G n5 B sky130_fd_pr__nfet_01v8 w=73.92 l=1
XM7 n7 G n6 B sky130_fd_pr__nfet_01v8 w=73.92 l=1
XM8 D G n7 B sky130_fd_pr__nfet_01v8 w=73.92 l=1
.ends
.subckt amp_nb D G S B
XM1 n1 G S B sky130_fd_pr__nfet_01v8 w=0.84 l=1
XM2 D G n1 B sky130_fd_pr__nfet_01v8 w=0.84 l=1
.ends
.subckt amp_nt D G S B
XM1 n1 G S B sky130_fd_pr__nfet_01v8 w=0.84 l=1
XM2 D G n1 B sky130_fd_pr__nfet_01v8 w=0.84 l=1
.ends
.subckt amp_pl D G S B
XM1 n1 G S B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM2 n2 G n1 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM3 n3 G n2 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM4 n4 G n3 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM5 n5 G n4 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM6 n6 G n5 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM7 D G n6 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
.ends
.subckt amp_po D G S B
XM1 n1 G S B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM2 n2 G n1 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM3 n3 G n2 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM4 n4 G n3 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM5 n5 G n4 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM6 n6 G n5 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
XM7 D G n6 B sky130_fd_pr__pfet_01v8 w=67.2 l=1
.ends
.subckt bor18_pnp E1 E8 B VSS
XD1     VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD2     VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD3     VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD4     VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD5     VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD6     VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_1   VSS B E8  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_2   VSS B E8  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_3   VSS B E8  sky130_fd_pr__pnp_05v5_W3p40L3p40
XD7     VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD8     VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_4   VSS B E8  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1     VSS B E1  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_5   VSS B E8  sky130_fd_pr__pnp_05v5_W3p40L3p40
XD9     VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD10    VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_6   VSS B E8  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_7   VSS B E8  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_8   VSS B E8  sky130_fd_pr__pnp_05v5_W3p40L3p40
XD11    VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD12    VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD13    VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD14    VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD15    VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
XD16    VSS B B   sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends bor18_pnp
.subckt ref_p1 D G S B
XM1 n1 G S B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM2 n2 G n1 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM3 n3 G n2 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM4 n4 G n3 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM5 n5 G n4 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM6 n6 G n5 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM7 n7 G n6 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM8 D G n7 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
.ends
.subckt ref_p2 D G S B
XM1 n1 G S B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM2 n2 G n1 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM3 n3 G n2 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM4 n4 G n3 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM5 n5 G n4 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM6 n6 G n5 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM7 n7 G n6 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
XM8 D G n7 B sky130_fd_pr__pfet_01v8 w=194.88 l=1
.ends
.subckt ref_p3 D G S B
XM1 n1 G S B sky130_fd_pr__pfet_01v8 w=100.8 l=1
XM2 n2 G n1 B sky130_fd_pr__pfet_01v8 w=100.8 l=1
XM3 n3 G n2 B sky130_fd_pr__pfet_01v8 w=100.8 l=1
XM4 n4 G n3 B sky130_fd_pr__pfet_01v8 w=100.8 l=1
XM5 n5 G n4 B sky130_fd_pr__pfet_01v8 w=100.8 l=1
XM6 n6 G n5 B sky130_fd_pr__pfet_01v8 w=100.8 l=1
XM7 n7 G n6 B sky130_fd_pr__pfet_01v8 w=100.8 l=1
XM8 D G n7 B sky130_fd_pr__pfet_01v8 w=100.8 l=1
.ends
.subckt ref_pb D G S B
XM1 n1 G S B sky130_fd_pr__pfet_01v8 w=26.88 l=1
XM2 n2 G n1 B sky130_fd_pr__pfet_01v8 w=26.88 l=1
XM3 n3 G n2 B sky130_fd_pr__pfet_01v8 w=26.88 l=1
XM4 n4 G n3 B sky130_fd_pr__pfet_01v8 w=26.88 l=1
XM5 n5 G n4 B sky130_fd_pr__pfet_01v8 w=26.88 l=1
XM6 n6 G n5 B sky130_fd_pr__pfet_01v8 w=26.88 l=1
XM7 n7 G n6 B sky130_fd_pr__pfet_01v8 w=26.88 l=1
XM8 D G n7 B sky130_fd_pr__pfet_01v8 w=26.88 l=1
.ends
.subckt ref_ps D G S B
XM1 n1 G S B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM2 n2 G n1 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM3 n3 G n2 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM4 n4 G n3 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM5 n5 G n4 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM6 n6 G n5 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM7 n7 G n6 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM8 D G n7 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
.ends
.subckt ref_pu D G S B
XM1 n1 G S B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM2 n2 G n1 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM3 n3 G n2 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM4 n4 G n3 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM5 n5 G n4 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM6 n6 G n5 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM7 n7 G n6 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
XM8 D G n7 B sky130_fd_pr__pfet_01v8 w=6.72 l=1
.ends
.subckt res_r1 P M VSS
XR1 P n1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
XR2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
XR3 n2 n3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
XR4 n3 n4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
XR5 n4 n5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
XR6 n5 n6 VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
XR7 n6 n7 VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
XR8 n7 n8 VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
XR9 n8 n9 VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
XR10 n9 M VSS sky130_fd_pr__res_xhigh_po_1p41 l=37.0
.ends res_r1
.subckt res_r2ah P M VSS
XR1 P n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR3 n2 n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR4 n3 n4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR5 n4 M VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
.ends res_r2ah
.subckt res_r2al P M VSS
XR1 P n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR3 n2 n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR4 n3 n4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR5 n4 n5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR6 n5 n6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR7 n6 n7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR8 n7 n8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR9 n8 n9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR10 n9 n10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR11 n10 n11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR12 n11 n12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR13 n12 n13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR14 n13 n14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR15 n14 M VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
.ends res_r2al
.subckt res_r2b P M VSS
XR1 P n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR3 n2 n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR4 n3 n4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR5 n4 n5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR6 n5 n6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR7 n6 n7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR8 n7 n8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR9 n8 n9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR10 n9 n10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR11 n10 n11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR12 n11 n12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR13 n12 n13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR14 n13 n14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR15 n14 n15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR16 n15 n16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR17 n16 n17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR18 n17 n18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR19 n18 n19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
XR20 n19 M VSS sky130_fd_pr__res_xhigh_po_0p35 l=39.45
.ends res_r2b
.subckt res_r3 P M VSS
XR1 P n1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR2 n1 n2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR3 n2 n3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR4 n3 n4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR5 n4 n5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR6 n5 n6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR7 n6 n7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR8 n7 n8 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR9 n8 n9 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR10 n9 n10 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR11 n10 n11 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR12 n11 n12 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR13 n12 n13 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR14 n13 n14 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR15 n14 n15 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR16 n15 n16 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR17 n16 n17 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR18 n17 n18 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR19 n18 n19 VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
XR20 n19 M VSS sky130_fd_pr__res_xhigh_po_0p35 l=36.85
.ends res_r3
.subckt su_cap D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=13.44 l=1
.ends
.subckt su_ip D G S B
XM1 D G S B sky130_fd_pr__pfet_01v8 w=0.42 l=1
.ends
.subckt su_leak D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends
.subckt su_na D G S B
XM1 n1 G S B sky130_fd_pr__nfet_01v8 w=0.84 l=1
XM2 D G n1 B sky130_fd_pr__nfet_01v8 w=0.84 l=1
.ends
.subckt su_nx D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends
.subckt su_pd D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8 w=0.84 l=1
.ends
.subckt core VDD VSS VREF
XP1 A VG VDD VDD ref_p1
XP2 B VG VDD VDD ref_p2
XP3 VREF VG VDD VDD ref_p3
XQ A NB8 VSS VSS bor18_pnp
XR1 B NB8 VSS res_r1
XR2A A A75 VSS res_r2ah
XR2L A75 VSS VSS res_r2al
XR2B B VSS VSS res_r2b
XR3 VREF VSS VSS res_r3
XPB VBN VG VDD VDD ref_pb
XNB VBN VBN VSS VSS amp_nb
XNT T VBN VSS VSS amp_nt
XIN1 XL B T VSS amp_in1
XIN2 VG A T VSS amp_in2
XPL XL XL VDD VDD amp_pl
XPO VG XL VDD VDD amp_po
XPS X VG VDD VDD ref_ps
XLK X VSS VSS VSS su_leak
XCX VSS X VSS VSS su_cap
XIP SU X VDD VDD su_ip
XPU SU VG VDD VDD ref_pu
XNX SU X SN VSS su_nx
XNA SN VREF VSS VSS su_na
XPD VG SU VSS VSS su_pd
.ends core
