* The reference's start-up: bor18_ref from all nodes at 0 V, VDD rising to {vdd} in 1 us, then at 1 V/ms
*
* Circuit: the reference between VDD and VSS; VREF and RDY unloaded.
* Stimulus: every node at 0 V (uic); VDD rises from 0 V to {vdd} at the slope slew (1 V/us, then 1 V/ms,
*   by alterparam and reset) and stays there; each run lasts 300 us past the ramp's end. Steps of at
*   most 0.1 us and 0.5 us: longer ones let a Newton iteration reach the xhigh_po model's
*   negative-resistance branch (see the rdy bench).
* Measures, one line a run:
*   startup_us    the time from VDD crossing 1.6 V (the trip point, where the release delay may start)
*                 until RDY is above VDD/2 and VREF within 1 % of its value at the run's end, both for
*                 good; 0 where both already hold at the crossing (the row ref_startup_us). A reference
*                 that stays in its zero-current state keeps RDY low and reads the run's whole length.
*   vref_end_mv   VREF at the run's end (printed)
.param slew = 1e6
XREF vdd 0 vref rdy bor18_ref
VDD vdd 0 pwl(0 0 {vdd / slew} {vdd} {vdd / slew + 300u} {vdd})

.control
set num_threads = 1
* Each run: the ramp and 300 us; the figures from its vectors.
let runs = 0
while runs < 2
  if runs = 1
    alterparam slew = 1e3
    reset
  end
  if runs = 0
    tran 0.1u 301u uic
  else
    tran 1u 2.1m 0 0.5u uic
  end
  let n = length(time)
  let t_end = time[n - 1]
  let vref_end = v(vref)[n - 1]
  meas tran t_cross when v(vdd) = 1.6 rise = 1
  let rdy_low = v(rdy) lt (v(vdd) / 2)
  let vref_off = abs(v(vref) - vref_end) gt (0.01 * abs(vref_end))
  let t_rdy = vecmax(time * rdy_low)
  let t_vref = vecmax(time * vref_off)
  let t_last = t_rdy
  if t_vref > t_last
    let t_last = t_vref
  end
  let startup_us = 1e6 * (t_last - t_cross)
  if startup_us < 0
    let startup_us = 0
  end
  let vref_end_mv = 1000 * vref_end
  echo "startup_us = $&startup_us"
  echo "vref_end_mv = $&vref_end_mv"
  let runs = runs + 1
end
.endc
.end
