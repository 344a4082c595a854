* duo: a test top level of two blocks blk in a column (tests/top.test). MID joins them.
.subckt duo VDD VSS IN OUT
XA VDD VSS IN MID blk
XB VDD VSS MID OUT blk
.ends duo
* A top level whose block has no netlist.
.subckt lost VDD VSS
XA VDD VSS none
.ends lost
* A top level whose port NC reaches no block.
.subckt loose VDD VSS NC
XA VDD VSS IN MID blk
.ends loose
