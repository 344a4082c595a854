# Test input of tests/res.test: an unclosed brace
resistor {name r device
