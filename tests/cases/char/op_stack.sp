* Cross-check deck, written apart from danis::char: operating points of two stacks
*
* Circuit: a 4-stack and a 2-stack of nfet_01v8, each device w = 2.52 um (6 x Wmin), l = 0.15 um,
*   written device by device; source and bulk at 0 V; a 0 V ammeter in each drain.
* Stimulus: gate and drain set per point.
* Measures: i4_bias, i4_leak: the 4-stack at Vgs = Vds = 0.9 V, and at Vgs = 0, Vds = 1.8 V;
*   i2_point: the 2-stack at Vgs = 0.45 V, Vds = 0.6 V (a point of the full grid, off the study's bias).
.lib @LIB@ tt
VG g 0 0.9
VD d 0 0.9
V4 d d4 0
XA d4 g a1 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XB a1 g a2 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XC a2 g a3 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XD a3 g 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
V2 d d2 0
XE d2 g b1 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XF b1 g 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
.control
set num_threads=1
option gmin=1e-18
option temp=27
op
let i = i(v4)
echo "i4_bias = $&i"
alter VG dc = 0
alter VD dc = 1.8
op
let i = i(v4)
echo "i4_leak = $&i"
alter VG dc = 0.45
alter VD dc = 0.6
op
let i = i(v2)
echo "i2_point = $&i"
.endc
.end
