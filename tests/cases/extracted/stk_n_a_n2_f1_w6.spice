* A garbled extracted netlist: a capacitor whose value is not a number.
.subckt stk_n_a_n2_f1_w6 D G S B
X0 D G n1 B sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
X1 n1 G S B sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
Cw0 B G 3.0e-16x
.ends stk_n_a_n2_f1_w6
