.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
rbody t1 t2 resbody r = {1}
.model resbody r tc1 = {tcx*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
