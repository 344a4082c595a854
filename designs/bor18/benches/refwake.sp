* The reference wakes: bor18_ref from all nodes at 0 V, VDD rising to {vdd} in 1 us
*
* Circuit: the reference between VDD and VSS; VREF and RDY unloaded; RH from the divider res_rdh and
*   res_rdl across VDD, the stand-in of the trim ladder's tap.
* Stimulus: every node at 0 V (uic); VDD rises from 0 V to {vdd} in 1 us and stays there for 150 us.
*   The short run of the refstart bench's 1 us ramp, so that the fault no_startup costs little.
* Measures:
*   rdy_end_frac  RDY / VDD at 151 us: the reference has left its zero-current state and RDY is high
*                 (the row ref_startup_rdy_frac)
*   vref_end_mv   VREF at 151 us (printed)
XREF vdd 0 vref rdy rh bor18_ref
XRDH vdd rh 0 res_rdh
XRDL rh 0 0 res_rdl
VDD vdd 0 pwl(0 0 1u {vdd} 151u {vdd})

.control
set num_threads = 1
tran 0.1u 151u uic
let n = length(time)
let rdy_end_frac = v(rdy)[n - 1] / v(vdd)[n - 1]
let vref_end_mv = 1000 * v(vref)[n - 1]
echo "rdy_end_frac = $&rdy_end_frac"
echo "vref_end_mv = $&vref_end_mv"
.endc
.end
