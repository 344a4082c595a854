* RDY's threshold: the reference bor18_ref on a 1 V/ms falling ramp, then rising again
*
* Circuit: the reference between VDD and VSS; VREF and RDY unloaded.
* Stimulus: VDD at {vdd} for 20 us, falling at 1 V/ms to 1.1 V, held 20 us, rising at 1 V/ms to {vdd}
*   (architecture, section 5.1: RDY's threshold within 1.30 to 1.45 V, 1 V/ms ramps). The run starts
*   from the running operating point (nodesets as in the ref bench). Steps of at most 0.2 us: with
*   1 us steps, the start-up's kick near 1.15 V at fs, -40 C threw a Newton iteration onto the
*   xhigh_po model's negative-resistance branch (its voltage factor changes sign past about 1.4 kV a
*   segment), and the run went on with VREF at -249 V (schematic, 2026-12-25).
* Measures:
*   rdy_fall_v   VDD when RDY falls through VDD/2 on the falling ramp (the row rdy_threshold_v)
*   rdy_rise_v   VDD when RDY rises through VDD/2 on the rising ramp (printed)
*   vref_fall_mv VREF when RDY falls (printed: VREF's sag at the threshold)
XREF vdd 0 vref rdy bor18_ref
VDD vdd 0 pwl(0 {vdd} 20u {vdd} {20u + (vdd - 1.1) * 1m} 1.1 {40u + (vdd - 1.1) * 1m} 1.1
+ {40u + 2 * (vdd - 1.1) * 1m} {vdd})
.nodeset v(xref.vg) = 0.8 v(xref.a) = 0.6 v(xref.b) = 0.6 v(xref.nb8) = 0.55 v(vref) = 0.6
+ v(xref.t) = 0.2 v(xref.xl) = 0.8 v(xref.vbn) = 0.5 v(xref.x) = {vdd} v(xref.su) = 0
+ v(xref.vh) = 0.2 v(rdy) = {vdd}

.control
set num_threads = 1
option noopiter
tran 1u 1.48m 0 0.2u
let rdy_over = v(rdy) - v(vdd) / 2
meas tran t_fall when rdy_over = 0 fall = 1
meas tran rdy_fall_v find v(vdd) at = t_fall
meas tran vref_fall find v(vref) at = t_fall
meas tran t_rise when rdy_over = 0 rise = 1
meas tran rdy_rise_v find v(vdd) at = t_rise
let vref_fall_mv = 1000 * vref_fall
echo "rdy_fall_v = $&rdy_fall_v"
echo "rdy_rise_v = $&rdy_rise_v"
echo "vref_fall_mv = $&vref_fall_mv"
.endc
.end
