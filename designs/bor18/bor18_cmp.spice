* bor18_cmp: the comparator of bor18 with its deglitch, hand-written
* VTAP above VREF (VDD above the trip) pulls OA low, DG high and CMPO high, with no deglitch on the
* way. Once OA rises,
* cmp_nd discharges DG, and CMPO falls 3 to 4.5 us later. RDY low forces CMPO low at once.
.subckt bor18_cmp VDD VSS VTAP VREF RDY VBN CMPO
* pair and load
XNT T VBN VSS VSS cmp_nt
XIA OA VTAP T VSS cmp_in
XIB OB VREF T VSS cmp_in
XPL OB OB VDD VDD cmp_pl
XPO OA OB VDD VDD cmp_po
* deglitch
XPS DG OA VDD VDD cmp_ps
XNS DG OA DS VSS cmp_ns
XND DS VBN VSS VSS cmp_nd
XCG VSS DG VSS VSS cmp_cg
* CMPO = AND(DG, RDY)
XLP1 NG DG VDD VDD cmp_lp
XLP2 NG RDY VDD VDD cmp_lp
XLN1 NG DG NM VSS cmp_ln
XLN2 NM RDY VSS VSS cmp_ln
XLP3 CMPO NG VDD VDD cmp_lp
XLN3 CMPO NG VSS VSS cmp_ln
.ends bor18_cmp
