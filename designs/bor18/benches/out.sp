* The output stage bor18_out on a power-up with its inputs low, then its release timer
*
* Circuit: the output stage, RSTN unloaded; VBN from a diode of amp_nb's stack fed from VDD through
*   48 MOhm (about 27 nA at 1.8 V, amp_nb's current in the reference).
* Stimulus: VDD rising from 0 V to 1.8 V in 1 ms from all nodes at 0 V, CMPO and RDY at 0 V; then, at
*   1.8 V, both inputs rise at 1.02 ms (10 ns edges), CMPO falls for 1 us at 1.04 ms, before the
*   timer ends, and falls again at 1.15 ms (1 ns edge).
* Measures:
*   rstn_under_v  highest RSTN while VDD is below 0.6 V
*   rstn_max_v    highest RSTN from VDD = 0.6 V to the end of the ramp
*   rstn_early_v  highest RSTN from 1.02 to 1.06 ms, before the restarted timer can end
*   delay_us      from CMPO's last rise, 1.041 ms, to RSTN rising through VDD/2
*   rstn_high_v   RSTN at 1.14 ms, both inputs high
*   rstn_fall_ns  from CMPO falling through VDD/2 to RSTN falling through VDD/2
XOUT vdd 0 cmpo rdy vbn rstn bor18_out
XNB vbn vbn 0 0 amp_nb
RBN vdd vbn 48meg
VDD vdd 0 pwl(0 0 1m 1.8)
VCMPO cmpo 0 pwl(0 0 1.02m 0 1.02001m 1.8 1.04m 1.8 1.04001m 0 1.041m 0 1.04101m 1.8 1.15m 1.8 1.150001m 0)
VRDY rdy 0 pwl(0 0 1.02m 0 1.02001m 1.8)

.control
set num_threads = 1
tran 1u 1.16m 0 0.1u uic
meas tran rstn_under_v max v(rstn) from = 0 to = 333.3u
meas tran rstn_max_v max v(rstn) from = 333.3u to = 1m
meas tran rstn_early_v max v(rstn) from = 1.02m to = 1.06m
meas tran t_release when v(rstn) = 0.9 rise = 1 from = 1.041m
meas tran rstn_high_v find v(rstn) at = 1.14m
meas tran t_cmpo when v(cmpo) = 0.9 fall = 1 from = 1.14m
meas tran t_rstn when v(rstn) = 0.9 fall = 1 from = 1.14m
let delay_us = 1e6 * (t_release - 1.041e-3)
let rstn_fall_ns = 1e9 * (t_rstn - t_cmpo)
echo "rstn_under_v = $&rstn_under_v"
echo "rstn_max_v = $&rstn_max_v"
echo "rstn_early_v = $&rstn_early_v"
echo "delay_us = $&delay_us"
echo "rstn_high_v = $&rstn_high_v"
echo "rstn_fall_ns = $&rstn_fall_ns"
.endc
.end
