* bor18_out: the output stage of bor18 with the release timer, hand-written
* NR = NAND(CMPO, RDY). While NR is high tmr_sw holds VCAP at 0 V; once it falls, src_delay charges
* tmr_cg, and TB falls when VCAP passes the inverter's threshold. RSTN = NOR(NR, TB): released a
* delay after CMPO and RDY are both high, and pulled low at once when either falls. With every input
* low the NAND's pfets hold NR at VDD, so out_pd pulls RSTN down from VDD = 0.6 V up.
.subckt bor18_out VDD VSS CMPO RDY VBN RSTN
XP1 NR CMPO VDD VDD out_lp
XP2 NR RDY VDD VDD out_lp
XN1 NR CMPO NM VSS out_ln
XN2 NM RDY VSS VSS out_ln
* timer
XTN NB VBN VSS VSS tmr_nb
XTD NB NB VDD VDD tmr_pd
XTS VCAP NB VDD VDD src_delay
XTC VDD VCAP VDD VDD tmr_cg
XTW VCAP NR VSS VSS tmr_sw
XTP TB VCAP VDD VDD tmr_ip
XTI TB VCAP VSS VSS tmr_in
* RSTN = NOR(NR, TB)
XP3 RP NR VDD VDD out_pp
XP4 RSTN TB RP VDD out_pp
XN3 RSTN NR VSS VSS out_pd
XN4 RSTN TB VSS VSS out_pd
.ends bor18_out
