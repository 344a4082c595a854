* blk: a test block, 10 x 5 um, its ports on metal 4 tracks from its left edge (tests/top.test).
.subckt blk VDD VSS A Z
.ends blk
