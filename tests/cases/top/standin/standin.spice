* standin: a stand-in of the blocks under the reference, made of the reference's own cells, to draw a
* top level before the ladder and the comparator exist (tests/top.test). Never part of bor18.
.subckt standin VDD VSS VREF RDY RH VBN OUT
XRH VDD RH VSS res_rdh
XRL RH VSS VSS res_rdl
XN OUT VBN VSS VSS rdy_nt
XP OUT VREF VDD VDD rdy_np
XQ OUT RDY VDD VDD rdy_np
.ends standin
