vref 0.6
step 11.0
sign 1
c0 8
segment {name lad_h device res_xhigh_po_0p35 segments 1 l 10 bottom HS
