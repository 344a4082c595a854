* Dips of the supply: the reference bor18_ref with RDY alone
*
* Circuit: the reference between VDD and VSS; VREF, RDY and VBN unloaded; RH from the divider res_rdh and
*   res_rdl across VDD, the stand-in of the trim ladder's tap.
* Stimulus (architecture, section 5.1; finding R15), from the running operating point (nodesets as in
*   the ref bench), 50 ns edges:
*   at 20 us   VDD dips from {vdd} to 1.5 V for 1 us: RDY must stay high
*   at 150 us  VDD dips from {vdd} to 1.2 V for 2 us: RDY must fall, and rise again once the reference
*              has recovered; the run ends at 160 us, 8 us after VDD is back
* Measures:
*   rdy_hold_frac   least RDY / VDD from 20 to 150 us, over the 1.5 V dip (the row dip_rdy_hold_frac)
*   rdy_low_us      the time RDY spends below VDD / 2 from 150 us on, over the 1.2 V dip (the row
*                   dip_rdy_drop_us)
*   rdy_fall_us     from VDD falling through 1.40 V (RDY's design threshold) to RDY falling through
*                   VDD / 2, on the 1.2 V dip (the row rdy_fall_us)
*   rdy_return_us   from VDD back at {vdd} to RDY's last rise through VDD / 2 (printed)
XREF vdd 0 vref rdy rh vbn vf bor18_ref
XRDH vdd rh 0 res_rdh
XRDL rh 0 0 res_rdl
VDD vdd 0 pwl(0 {vdd} 20u {vdd} 20.05u 1.5 21.05u 1.5 21.1u {vdd}
+ 150u {vdd} 150.05u 1.2 152.05u 1.2 152.1u {vdd})
.nodeset v(xref.vg) = 0.8 v(xref.a) = 0.6 v(xref.b) = 0.6 v(xref.nb8) = 0.55 v(vref) = 0.6
+ v(xref.t) = 0.2 v(xref.xl) = 0.8 v(vbn) = 0.5 v(xref.x) = {vdd} v(xref.su) = 0
+ v(xref.vh) = 0.2 v(rdy) = {vdd} v(rh) = {vdd * 9 / 21} v(vf) = 0.6 v(xref.a70) = 0.46
+ v(xref.t2) = 0.2 v(xref.t3) = 0.15 v(xref.vs) = 0.1

.control
set num_threads = 1
option noopiter rshunt=1e14
tran 0.1u 160u
* a start off the running range is the high-current state or the bodies' negative branch: once
* more, shunted harder, as in the ref bench
let vref_start = v(vref)[0]
if vref_start < 0.3 or vref_start > 0.9
  option rshunt=1e12
  reset
  tran 0.1u 160u
end
let rdy_frac = v(rdy) / v(vdd)
meas tran rdy_hold_frac min rdy_frac from = 20u to = 150u
let rdy_over = v(rdy) - v(vdd) / 2
let rdy_low = rdy_over lt 0
* The time below VDD / 2 from 150 us on: the sum of each step that starts low.
let n = length(time)
let dt = time[1, n - 1] - time[0, n - 2]
let low = rdy_low[0, n - 2] * (time[0, n - 2] ge 150u)
let rdy_low_us = 1e6 * mean(dt * low) * (n - 1)
meas tran t_vdd when v(vdd) = 1.4 fall = 1 from = 150u
meas tran t_rdy when rdy_over = 0 fall = 1 from = 150u
let rdy_fall_us = 1e6 * (t_rdy - t_vdd)
let t_back = 152.1u
let t_rise = vecmax(time * rdy_low)
let rdy_return_us = 1e6 * (t_rise - t_back)
echo "rdy_hold_frac = $&rdy_hold_frac"
echo "rdy_low_us = $&rdy_low_us"
echo "rdy_fall_us = $&rdy_fall_us"
echo "rdy_return_us = $&rdy_return_us"
.endc
.end
