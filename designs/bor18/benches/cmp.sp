* The comparator bor18_cmp alone: deglitch, rise and offset
*
* Circuit: the comparator from {vdd}, RDY high; VREF from a source at 0.6 V; VBN from a diode of
*   amp_nb's stack fed with amp_nb's current in the reference (ref_pb, 3/23 of ref_p1's 200 nA).
*   The diode and both sources belong to the bench, not to the block.
* Stimulus on VTAP, 10 ns edges, from the operating point with VTAP 20 mV over VREF:
*   at 5 us    VTAP falls 20 mV under VREF and stays there for 25 us
*   at 30 us   VTAP returns 20 mV over VREF
*   at 40 us   a 1 us dip of VTAP 20 mV under VREF, which must not trip
*   at 50 us   VTAP at 10 mV over VREF, then falling at 0.375 mV/us, the tap's slope on the 1 V/ms
*              ramp of VDD, to 10 mV under VREF (at 103.3 us)
*   at 110 us  VTAP 20 mV over VREF again; RDY falls at 120 us
* Measures:
*   deglitch_us  from VTAP falling through VREF to CMPO falling through VDD/2 (the row deglitch_us)
*   rise_us      from VTAP rising through VREF to CMPO rising through VDD/2
*   dip_frac     least CMPO/VDD over the 1 us dip and the 10 us after it
*   offset_mv    VTAP - VREF where the pair's output OA rises through VDD/2 on the slow ramp
*   rdy_fall_ns  from RDY falling through VDD/2 to CMPO falling through VDD/2
*   iq_na        the comparator's supply current at 4 us, CMPO high (the bench's 26.1 nA left out)
XCMP vdd 0 vtap vref rdy vbn cmpo bor18_cmp
XNB vbn vbn 0 0 amp_nb
IBN vdd vbn 26.1n
VDD vdd 0 {vdd}
VREF vref 0 0.6
VRDY rdy 0 pwl(0 {vdd} 120u {vdd} 120.01u 0)
VTAP vtap 0 pwl(0 0.62 5u 0.62 5.01u 0.58 30u 0.58 30.01u 0.62
+ 40u 0.62 40.01u 0.58 41u 0.58 41.01u 0.62
+ 50u 0.62 50.01u 0.61 103.34u 0.59 110u 0.59 110.01u 0.62)

.control
set num_threads = 1
tran 10n 125u 0 20n
let half = v(vdd) / 2
meas tran t_down when v(vtap) = 0.6 fall = 1
meas tran t_cmpo_fall when v(cmpo) = half fall = 1
let deglitch_us = 1e6 * (t_cmpo_fall - t_down)
meas tran t_up when v(vtap) = 0.6 rise = 1
meas tran t_cmpo_rise when v(cmpo) = half rise = 1 from = 30u
let rise_us = 1e6 * (t_cmpo_rise - t_up)
let cmpo_frac = v(cmpo) / v(vdd)
meas tran dip_frac min cmpo_frac from = 40u to = 51u
meas tran t_oa when v(xcmp.oa) = half rise = 1 from = 50.5u
meas tran vtap_oa find v(vtap) at = t_oa
let offset_mv = 1000 * (vtap_oa - 0.6)
meas tran t_rdy when v(rdy) = half fall = 1
meas tran t_cmpo_rdy when v(cmpo) = half fall = 1 from = 119u
let rdy_fall_ns = 1e9 * (t_cmpo_rdy - t_rdy)
meas tran i_vdd find i(vdd) at = 4u
let iq_na = -1e9 * i_vdd - 26.1
echo "deglitch_us = $&deglitch_us"
echo "rise_us = $&rise_us"
echo "dip_frac = $&dip_frac"
echo "offset_mv = $&offset_mv"
echo "rdy_fall_ns = $&rdy_fall_ns"
echo "iq_na = $&iq_na"
.endc
.end
