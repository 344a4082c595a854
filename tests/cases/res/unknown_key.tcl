# Test input of tests/res.test: an unknown key
resistor {name r device res_xhigh_po_0p35 segments 2 l 10 colour red}
