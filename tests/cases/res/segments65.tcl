# Test input of tests/res.test: one segment past the most
resistor {name r device res_xhigh_po_0p35 segments 65 l 10}
