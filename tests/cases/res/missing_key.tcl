# Test input of tests/res.test: no l
resistor {name r device res_xhigh_po_0p35 segments 2}
