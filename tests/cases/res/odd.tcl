# Test input of tests/res.test: three segments of 1.41 um, so that M is at the top
resistor {name r_odd device res_xhigh_po_1p41 segments 3 l 10}
