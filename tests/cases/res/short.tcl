# Test input of tests/res.test: l just under the least (2.16 um)
resistor {name r device res_xhigh_po_0p35 segments 2 l 2.155}
