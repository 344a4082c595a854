* The output stage bor18_out on a power-up with its inputs low
*
* Circuit: the output stage with CMPO and RDY at 0 V, RSTN unloaded.
* Stimulus: VDD rising from 0 V to 1.8 V in 1 ms, from all nodes at 0 V.
* Measures:
*   rstn_under_v  highest RSTN while VDD is below 0.6 V
*   rstn_max_v    highest RSTN from VDD = 0.6 V to the end of the ramp
XOUT vdd 0 cmpo rdy rstn bor18_out
VDD vdd 0 pwl(0 0 1m 1.8)
VCMPO cmpo 0 0
VRDY rdy 0 0

.control
set num_threads = 1
tran 1u 1m 0 1u uic
meas tran rstn_under_v max v(rstn) from = 0 to = 333.3u
meas tran rstn_max_v max v(rstn) from = 333.3u to = 1m
echo "rstn_under_v = $&rstn_under_v"
echo "rstn_max_v = $&rstn_max_v"
.endc
.end
