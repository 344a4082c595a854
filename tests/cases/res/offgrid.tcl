# Test input of tests/res.test: a body off the 5 nm grid
resistor {name r device res_xhigh_po_0p35 segments 2 l 10.002}
