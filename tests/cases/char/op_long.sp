* Cross-check deck, written apart from danis::char: a 2-stack of the 4 um unit at the widest finger
*
* Circuit: two pfet_01v8 devices in series, each w = 13.44 um (32 x Wmin), l = 4 um, written device
*   by device; source and bulk at 0 V, gate and drain driven negative; a 0 V ammeter in the drain.
* Stimulus: gate and drain set per point.
* Measures: i_bias: abs(Id) at abs(Vgs) = abs(Vds) = 0.9 V; i_top: at abs(Vds) = 1.8 V, same gate.
.lib @LIB@ tt
VG g 0 -0.9
VD d 0 -0.9
VM d dm 0
XA dm g a1 0 sky130_fd_pr__pfet_01v8 w=13.44 l=4
XB a1 g 0 0 sky130_fd_pr__pfet_01v8 w=13.44 l=4
.control
set num_threads=1
option gmin=1e-18
option temp=27
op
let i = abs(i(vm))
echo "i_bias = $&i"
alter VD dc = -1.8
op
let i = abs(i(vm))
echo "i_top = $&i"
.endc
.end
