vref 0.6
step 11.0
sign 1
c0 8
hysteresis lad_h
rh RH
segment {name lad_h device res_xhigh_po_0p35 segments 1 l 10 bottom HS}
segment {name lad_u device res_xhigh_po_0p35 segments 2 l 10 bottom RH}
segment {name lad_m device res_xhigh_po_0p35 segments 1 l 10 bottom K0}
segment {name lad_s1 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K1}
segment {name lad_s2 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K2}
segment {name lad_s3 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K3}
segment {name lad_s4 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K4}
segment {name lad_s5 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K5}
segment {name lad_s6 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K6}
segment {name lad_s7 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K7}
segment {name lad_s8 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K8}
segment {name lad_s9 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K9}
segment {name lad_s10 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K10}
segment {name lad_s11 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K11}
segment {name lad_s12 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K12}
segment {name lad_s13 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K13}
segment {name lad_s14 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K14}
segment {name lad_s15 device res_xhigh_po_1p41 segments 1 l 10.80 bottom K15}
segment {name lad_b device res_xhigh_po_0p35 segments 2 l 10 bottom VSS}
code 1 K1
code 0 K0
code 2 K2
code 3 K3
code 4 K4
code 5 K5
code 6 K6
code 7 K7
code 8 K8
code 9 K9
code 10 K10
code 11 K11
code 12 K12
code 13 K13
code 14 K14
code 15 K15
