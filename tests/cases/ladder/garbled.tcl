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
segment {name lad_s2 device res_xhigh_po_1p41 segmentssegment {name lad_x device
