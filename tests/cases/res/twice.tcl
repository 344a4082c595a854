# Test input of tests/res.test: one name twice
resistor {name r device res_xhigh_po_0p35 segments 2 l 10}
resistor {name r device res_xhigh_po_0p69 segments 2 l 10}
