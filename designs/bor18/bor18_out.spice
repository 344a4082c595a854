* bor18_out: the output stage of bor18, hand-written
* RSTN = AND(CMPO, RDY). With both inputs low the NAND's pfets hold NR at VDD, so out_pd pulls RSTN
* down from VDD = 0.6 V up.
.subckt bor18_out VDD VSS CMPO RDY RSTN
XP1 NR CMPO VDD VDD out_lp
XP2 NR RDY VDD VDD out_lp
XN1 NR CMPO NM VSS out_ln
XN2 NM RDY VSS VSS out_ln
XP3 RSTN NR VDD VDD out_pp
XN3 RSTN NR VSS VSS out_pd
.ends bor18_out
