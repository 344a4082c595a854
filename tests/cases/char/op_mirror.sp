* Cross-check deck, written apart from danis::char: a simple mirror of two 2-stacks at its operating point
*
* Circuit: input stack diode-connected, fed from IIN; output stack on the same gate, drain at 1.8 V
*   through a 0 V ammeter; nfet_01v8, w = 2.52 um, l = 0.15 um, each device written out.
* Stimulus: IIN = @IIN@ A (the 2-stack's current at 0.9 V from the characterisation table).
* Measures: iout = the output current; vg = the mirror's gate voltage.
.lib @LIB@ tt
IIN 0 g @IIN@
XA g g a1 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XB a1 g 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
VO o 0 1.8
VM o d 0
XC d g c1 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
XD c1 g 0 0 sky130_fd_pr__nfet_01v8 w=2.52 l=0.15
.control
set num_threads=1
option temp=27
op
let i = i(vm)
let v = v(g)
echo "iout = $&i"
echo "vg = $&v"
.endc
.end
