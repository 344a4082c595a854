* a small flat block: VDD to VSS through four equal resistors, vref between the second and third
.subckt blk VDD VSS vref out
XR1 VDD a VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
XR2 a vref VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
XR3 vref b VSS sky130_fd_pr__res_xhigh_po_1p41
+ l=10
XR4 b VSS VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
XM1 out vref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
