* The reference's window over the comparator: VREF - VTAP from RDY's rise to the trip point
*
* Circuit: the block bor18 at code 0, whose tap is the highest share of VDD, so the least VREF - VTAP
*   at a given VDD; RSTN unloaded.
* Stimulus: VDD at 1.30 V for 10 us, up at 1 V/ms to 1.62 V, down at 1 V/ms to 1.40 V.
* Measures:
*   fall_v       VDD where RSTN falls through VDD/2 on the way down, code 0's falling trip
*   rdy_rise_v   VDD where RDY rises through VDD/2 on the way up
*   window_mv    the least VREF - VTAP on the way up, from RDY's rise to VDD = fall_v (the row
*                ref_window_mv); the hysteresis switch is open there, as CMPO is low
XB vdd 0 0 0 0 0 rstn bor18
VDD vdd 0 pwl(0 1.3 10u 1.3 330u 1.62 550u 1.4)
.nodeset v(xb.xr_vg) = 0.8 v(xb.xr_a) = 0.6 v(xb.xr_b) = 0.6 v(xb.xr_nb8) = 0.55 v(xb.vref) = 0.6
+ v(xb.xr_t) = 0.2 v(xb.xr_xl) = 0.8 v(xb.vbn) = 0.5 v(xb.xr_x) = 1.3 v(xb.xr_su) = 0
+ v(xb.rdy) = 0 v(xb.cmpo) = 0 v(rstn) = 0

.control
set num_threads = 1
option method=gear
tran 0.5u 550u 0 0.5u
let rdy_over = v(xb.rdy) - v(vdd) / 2
let rstn_over = v(rstn) - v(vdd) / 2
meas tran t_rdy when rdy_over = 0 rise = 1
meas tran rdy_rise_v find v(vdd) at = t_rdy
meas tran t_fall when rstn_over = 0 fall = 1
meas tran fall_v find v(vdd) at = t_fall
meas tran t_top when v(vdd) = $&fall_v rise = 1
let window = v(xb.vref) - v(xb.vtap)
meas tran window_v min window from = $&t_rdy to = $&t_top
let window_mv = 1000 * window_v
echo "fall_v = $&fall_v"
echo "rdy_rise_v = $&rdy_rise_v"
echo "window_mv = $&window_mv"
.endc
.end
