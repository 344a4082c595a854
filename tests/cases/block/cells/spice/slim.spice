* slim: a test cell 0.4 um wide, metal 1 pins A at its bottom and Z at its top (tests/block.test)
.subckt slim A Z
.ends slim
