* An extracted netlist cut short: no .ends.
.subckt stk_n_a_n3_f1_w6 D G S B
X0 D G n2 B sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
Cw0 B G 3.0e-16
