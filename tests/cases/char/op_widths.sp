* Cross-check deck, written apart from danis::fit: 1, 6 and 32 x Wmin of nfet_01v8 at a point between grid points
*
* Circuit: three nfet_01v8 devices of l = 0.15 um, source and bulk at 0 V, each with a 0 V ammeter:
*   one of 0.42 um (1 x Wmin), one of 2.52 um (6 x Wmin), and two fingers of 6.72 um (32 x Wmin).
* Stimulus: Vgs = 0.4725 V, Vds = 0.725 V (between the full grid's points in both).
* Measures: i1, i6, i32 = the drain currents.
.lib @LIB@ tt
VG g 0 0.4725
VD d 0 0.725
V1 d d1 0
X1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
V6 d d6 0
X6 d6 g 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
V32 d d32 0
X32A d32 g 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15
X32B d32 g 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=0.15
.control
set num_threads=1
option gmin=1e-18
option temp=27
op
let a = i(v1)
let b = i(v6)
let c = i(v32)
echo "i1 = $&a"
echo "i6 = $&b"
echo "i32 = $&c"
.endc
.end
