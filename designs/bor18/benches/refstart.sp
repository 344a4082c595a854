* The reference's start-up: bor18_ref from all nodes at 0 V, VDD rising to {vdd} at 1 V/ms, then in 1 us
*
* Circuit: the reference between VDD and VSS; VREF, RDY and VBN unloaded; RH from the divider res_rdh and
*   res_rdl across VDD, the stand-in of the trim ladder's tap.
* Stimulus: every node at 0 V (uic); VDD rises from 0 V to {vdd} in the time rise ({vdd} / 1 V/ms, then
*   1 us, by alterparam and reset) and stays there. The 1 V/ms run ends 20 us after the ramp (1.82 ms),
*   the 1 us run 150 us after it (151 us). Steps of at most 2 us and 0.2 us.
* Integration: gear. With the default trapezoidal rule the 1 V/ms run at ff, -40 C stopped on "Timestep
*   too small" at 1.02 ms (extracted): at the start-up's kick near 1.0 V a cut step landed on the
*   xhigh_po model's negative-resistance branch, an inner node of res_rdf's string at -3.1 kV and VREF
*   at 2 V, above VDD (docs/bor18.md, Numerics; tests/kick.test).
* Measures, one line a run:
*   startup_us    the time from VDD crossing 1.6 V (the trip point, where the release delay may start)
*                 until RDY is above VDD/2 and VREF within 1 % of its running value, both for good; 0
*                 where both already hold at the crossing (the row ref_startup_us). The running value
*                 is VREF at the end of the 1 V/ms run, along which the reference regulates from about
*                 1.2 V up; a value outside 0.5 to 0.7 V (the reference's design range) is no running
*                 value, and both runs then read their whole length. A reference that stays in its
*                 zero-current state keeps RDY low and reads the run's whole length too.
*   rdy_end_frac  of the 1 us run, RDY / VDD at 151 us, 150 us after the power-up (the row
*                 ref_startup_rdy_frac)
*   vref_end_mv   VREF at the run's end (printed)
*   wild          1 where VREF, A or VG left -1 to 2.5 V, which no physical run does (printed); such a
*                 run reads as not started, its rdy_end_frac as 0
.param rise = {vdd / 1e3}
XREF vdd 0 vref rdy rh vbn vf bor18_ref
XRDH vdd rh 0 res_rdh
XRDL rh 0 0 res_rdl
VDD vdd 0 pwl(0 0 {rise} {vdd})
.options method=gear

.control
set num_threads = 1
* the counter and the running value live outside the analyses' plots
let runs = 0
let vref_run = 10
while const.runs < 2
  reset
  if const.runs = 0
    tran 1u 1.82m 0 2u uic
  else
    tran 0.2u 151u 0 0.2u uic
  end

  let top = vecmax(v(vref))
  if vecmax(v(xref.a)) > top
    let top = vecmax(v(xref.a))
  end
  if vecmax(v(xref.vg)) > top
    let top = vecmax(v(xref.vg))
  end
  let bottom = vecmin(v(vref))
  if vecmin(v(xref.a)) < bottom
    let bottom = vecmin(v(xref.a))
  end
  if vecmin(v(xref.vg)) < bottom
    let bottom = vecmin(v(xref.vg))
  end
  let wild = 0
  if top > 2.5
    let wild = 1
  end
  if bottom < -1
    let wild = 1
  end

  let n = length(time)
  let vref_end = v(vref)[n - 1]
  if const.runs = 0
    if vref_end > 0.5
      if vref_end < 0.7
        if wild = 0
          let const.vref_run = vref_end
        end
      end
    end
  end

  meas tran t_cross when v(vdd) = 1.6 rise = 1
  let rdy_low = v(rdy) lt (v(vdd) / 2)
  let vref_off = abs(v(vref) - const.vref_run) gt (0.01 * const.vref_run)
  let t_rdy = vecmax(time * rdy_low)
  let t_vref = vecmax(time * vref_off)
  let t_last = t_rdy
  if t_vref > t_last
    let t_last = t_vref
  end
  if wild > 0
    let t_last = time[n - 1]
  end
  let startup_us = 1e6 * (t_last - t_cross)
  if startup_us < 0
    let startup_us = 0
  end
  let rdy_end_frac = (1 - wild) * v(rdy)[n - 1] / v(vdd)[n - 1]
  let vref_end_mv = 1000 * vref_end
  echo "startup_us = $&startup_us"
  if const.runs = 1
    echo "rdy_end_frac = $&rdy_end_frac"
  end
  echo "vref_end_mv = $&vref_end_mv"
  echo "wild = $&wild"
  let const.runs = const.runs + 1
  if const.runs = 1
    alterparam rise = 1u
  end
end
.endc
.end
