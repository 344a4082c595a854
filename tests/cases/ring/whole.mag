magic
tech sky130A
magscale 1 2
timestamp 0
<< psubdiff >>
rect -162 -162 1502 -80
rect -162 -80 -80 1420
rect 1420 -80 1502 1420
rect -162 1420 1502 1502
use sky130_fd_pr__rf_pnp_05v5_W3p40L3p40 Q1
timestamp 1756970231
transform 1 0 0 0 1 0
box 0 0 1340 1340
<< end >>
