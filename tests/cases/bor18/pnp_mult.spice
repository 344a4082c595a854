* Test input of tests/bor18.test: the PNP array written as the model's trap would have it. Q8 is one
* instance with mult=8, which the kit's model ignores (test char-2.1): its emitter carries the current
* density of Q1, so dVBE is about 0 V. The dVBE bench must fail its row on this netlist.
.subckt bor18_pnp E1 E8 B VSS
XQ1 VSS B E1 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8 VSS B E8 sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=8
.ends bor18_pnp
