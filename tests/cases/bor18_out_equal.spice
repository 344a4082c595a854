* bor18_out as first drawn: three equal 1 um logic pfets and an nfet_01v8 pull-down of four times the
* width; on a power-up from 0 V at -40 C its RSTN rose to 0.2 V at VDD = 0.64 V (schematic, tt).
* VBN, the release timer's bias in the stage as built, is a port here that nothing uses.
.subckt bor18_out VDD VSS CMPO RDY VBN RSTN
XP1 NR CMPO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XP2 NR RDY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XN1 NR CMPO NM VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
XN2 NM RDY VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=1
XP3 RSTN NR VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1
XN3 RSTN NR VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=1
.ends bor18_out
