* The reference's start-up: bor18_ref from all nodes at 0 V, VDD rising to {vdd} at 1 V/ms, then in 1 us
*
* Circuit: the reference between VDD and VSS; VREF and RDY unloaded; RH from the divider res_rdh and
*   res_rdl across VDD, the stand-in of the trim ladder's tap.
* Stimulus: every node at 0 V (uic); VDD rises from 0 V to {vdd} at the slope slew (1 V/ms, then 1 V/us,
*   by alterparam and reset) and stays there; each run lasts 200 us past the ramp's end. Steps of at
*   most 2 us and 0.2 us first. A long step can let a Newton iteration reach the xhigh_po model's
*   negative-resistance branch (see the rdy bench): VREF, A or VG then leave -1 to 2.5 V (VREF at
*   -6.5 V and 2.7 V at 4 of 15 points of the 1 V/ms run with 5 us steps, extracted, 2026-12-25).
*   Such a run is not physical; it is made again with steps of 0.5 and 0.2 us (1 V/ms) or 0.04 and
*   0.008 us (1 us), and one still out of range reads as not started.
* Measures, one line a run:
*   startup_us    the time from VDD crossing 1.6 V (the trip point, where the release delay may start)
*                 until RDY is above VDD/2 and VREF within 1 % of its running value, both for good; 0
*                 where both already hold at the crossing (the row ref_startup_us). The running value
*                 is VREF at the end of the 1 V/ms run, along which the reference regulates from about
*                 1.2 V up; a value outside 0.5 to 0.7 V (the reference's design range) is no running
*                 value, and both runs then read their whole length. A reference that stays in its
*                 zero-current state keeps RDY low and reads the run's whole length too.
*   vref_end_mv   VREF at the run's end (printed)
*   tries         how many times the run was made, 1 to 3 (printed)
.param slew = 1e3
XREF vdd 0 vref rdy rh bor18_ref
XRDH vdd rh 0 res_rdh
XRDL rh 0 0 res_rdl
VDD vdd 0 pwl(0 0 {vdd / slew} {vdd} {vdd / slew + 200u} {vdd})

.control
set num_threads = 1
* The counters first, so that they live outside the analyses' plots.
let runs = 0
let tries = 0
let wild = 0
* VREF at the end of the 1 V/ms run is the running value; 10 V where it is outside 0.5 to 0.7 V.
let vref_run = 10
while runs < 2
  if runs = 1
    alterparam slew = 1e6
  end
  let const.tries = 0
  let const.wild = 1
  while const.wild > 0
    reset
    if runs = 0
      if const.tries = 0
        tran 1u 2.0m 0 2u uic
      end
      if const.tries = 1
        tran 1u 2.0m 0 0.5u uic
      end
      if const.tries = 2
        tran 1u 2.0m 0 0.2u uic
      end
    else
      if const.tries = 0
        tran 0.2u 201u uic
      end
      if const.tries = 1
        tran 0.2u 201u 0 0.04u uic
      end
      if const.tries = 2
        tran 0.2u 201u 0 0.008u uic
      end
    end
    let const.tries = const.tries + 1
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
    let const.wild = 0
    if top > 2.5
      let const.wild = 1
    end
    if bottom < -1
      let const.wild = 1
    end
    if const.tries > 2
      let const.wild = 0
    end
  end
  let n = length(time)
  let vref_end = v(vref)[n - 1]
  if runs = 0
    if vref_end > 0.5
      if vref_end < 0.7
        let const.vref_run = vref_end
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
  let startup_us = 1e6 * (t_last - t_cross)
  if startup_us < 0
    let startup_us = 0
  end
  let vref_end_mv = 1000 * vref_end
  let ntries = const.tries
  echo "startup_us = $&startup_us"
  echo "vref_end_mv = $&vref_end_mv"
  echo "tries = $&ntries"
  let runs = runs + 1
end
.endc
.end
