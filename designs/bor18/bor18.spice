* bor18: the 1.8 V brown-out and power-on-reset block, top level, hand-written.
* The reference (with RDY), the divider and trim ladder, the comparator with its deglitch and the
* output stage. The comparator reads the reference at VF, after RDY's filter.
* VREF, VF, VTAP, CMPO, RDY, RH and VBN are labelled in the layout.
.subckt bor18 VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 RSTN
XR VDD VSS VREF RDY RH VBN VF bor18_ref
XL VDD VSS TRIM0 TRIM1 TRIM2 TRIM3 CMPO VTAP RH bor18_ladder
XC VDD VSS VTAP VF RDY VBN CMPO bor18_cmp
XO VDD VSS CMPO RDY VBN RSTN bor18_out
.ends bor18
