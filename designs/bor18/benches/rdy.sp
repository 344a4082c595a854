* RDY's threshold: the reference bor18_ref on a 1 V/ms falling ramp
*
* Circuit: the reference between VDD and VSS; VREF, RDY and VBN unloaded; RH from the divider res_rdh and
*   res_rdl across VDD, the stand-in of the trim ladder's tap.
* Stimulus: VDD at 1.5 V for 20 us, then falling at 1 V/ms to 1.25 V, where the run ends (RDY's
*   threshold lies within 1.30 to 1.45 V). The run starts from the running
*   operating point at 1.5 V (nodesets as in the ref bench). A threshold outside 1.25 to 1.5 V finds no
*   edge, and its measure voids the run. The ramp stays above the start-up's
*   kicks near 1.15 V, where a step of more than 0.2 us threw a Newton iteration onto the xhigh_po
*   model's negative-resistance branch (its voltage factor changes sign past about 1.4 kV a segment;
*   VREF at -249 V, schematic, fs, -40 C, 2026-12-25); steps of at most 0.5 us here.
* Measures:
*   rdy_fall_v   VDD when RDY falls through VDD/2 on the falling ramp (the row rdy_threshold_v)
*   vref_fall_mv VREF when RDY falls (printed: VREF's sag at the threshold)
XREF vdd 0 vref rdy rh vbn vf bor18_ref
XRDH vdd rh 0 res_rdh
XRDL rh 0 0 res_rdl
VDD vdd 0 pwl(0 1.5 20u 1.5 270u 1.25)
.nodeset v(xref.vg) = 0.8 v(xref.a) = 0.6 v(xref.b) = 0.6 v(xref.nb8) = 0.55 v(vref) = 0.6
+ v(xref.t) = 0.2 v(xref.xl) = 0.8 v(vbn) = 0.5 v(xref.x) = 1.5 v(xref.su) = 0
+ v(xref.vh) = 0.2 v(rdy) = 1.5 v(rh) = 0.643 v(vf) = 0.6 v(xref.a70) = 0.46
+ v(xref.t2) = 0.2 v(xref.t3) = 0.15 v(xref.vs) = 0.1

.control
set num_threads = 1
option noopiter
tran 1u 270u 0 0.5u
let rdy_over = v(rdy) - v(vdd) / 2
meas tran t_fall when rdy_over = 0 fall = 1
meas tran rdy_fall_v find v(vdd) at = t_fall
meas tran vref_fall find v(vref) at = t_fall
let vref_fall_mv = 1000 * vref_fall
echo "rdy_fall_v = $&rdy_fall_v"
echo "vref_fall_mv = $&vref_fall_mv"
.endc
.end
