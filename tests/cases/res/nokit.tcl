# Test input of tests/res.test: a device of no kit on this machine
resistor {name r device res_nokit segments 2 l 10}
