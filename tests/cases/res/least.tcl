# Test input of tests/res.test: l at the least (2.16 um), one segment
resistor {name r_least device res_xhigh_po_0p35 segments 1 l 2.16}
