* Kit fact: the pnp_05v5_W0p68L0p68 model does not scale with mult
*
* Circuit: three PNPs with base and collector at 0 V, each emitter fed with 1 uA: a unit device (QU),
*   one instance with mult=8 (QM), and eight unit instances in parallel (Q1 to Q8).
* Measures: dvbe_mult = VEB(unit) - VEB(mult=8); dvbe_eight = VEB(unit) - VEB(eight instances).
*   A device 8 times larger at the same current has a VEB lower by kT/q ln 8 = 53.7 mV at 27 C.
.lib @LIB@ tt
IU 0 eu 1u
XQU 0 0 eu sky130_fd_pr__pnp_05v5_W0p68L0p68
IM 0 em 1u
XQM 0 0 em sky130_fd_pr__pnp_05v5_W0p68L0p68 mult=8
I8 0 e8 1u
XQ1 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ2 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ3 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ4 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ5 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ6 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ7 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
XQ8 0 0 e8 sky130_fd_pr__pnp_05v5_W0p68L0p68
.control
set num_threads=1
option temp=27
op
let a = v(eu) - v(em)
let b = v(eu) - v(e8)
echo "dvbe_mult = $&a"
echo "dvbe_eight = $&b"
.endc
.end
