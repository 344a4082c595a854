* Cross-check deck, written apart from danis::char: output conductance of one device from the model
*
* Circuit: one nfet_01v8, w = 0.42 um, l = 0.15 um, source and bulk at 0 V.
* Stimulus: Vgs = 0.9 V, Vds = 1.35 V (the middle of the slope's range 0.9 to 1.8 V).
* Measures: gds = the model's output conductance @m[gds] at that point.
.lib @LIB@ tt
VG g 0 0.9
VD d 0 1.35
X1 d g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.control
set num_threads=1
option temp=27
op
let g = @m.x1.msky130_fd_pr__nfet_01v8[gds]
echo "gds = $&g"
.endc
.end
