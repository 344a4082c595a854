# Test input of tests/res.test: no segment
resistor {name r device res_xhigh_po_0p35 segments 0 l 10}
