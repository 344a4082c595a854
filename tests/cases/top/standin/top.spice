* bor18s: the reference and the stand-in in one column (tests/top.test).
.subckt bor18s VDD VSS OUT
XR VDD VSS VREF RDY RH VBN bor18_ref
XS VDD VSS VREF RDY RH VBN OUT standin
.ends bor18s
