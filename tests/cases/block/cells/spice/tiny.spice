* tiny: a test cell of two metal 1 pins, A at its bottom and Z at its top (tests/block.test)
.subckt tiny A Z
.ends tiny
