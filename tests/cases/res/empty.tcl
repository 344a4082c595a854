# Test input of tests/res.test: no resistor
# nothing
