* The reference bor18_ref at its operating point: VREF, its regulation and its supply current
*
* Circuit: the reference between VDD and VSS; VREF, RDY and VBN unloaded; RH from the divider res_rdh and
*   res_rdl across VDD, the stand-in of the trim ladder's tap.
* Stimulus: VDD = {vdd}, then VDD = 1.55 V, the bottom of the reference's regulation (architecture,
*   section 5.1). The operating point starts from the running state (nodesets near the typical
*   operating point), on the running side of the start-up, and through gmin stepping from the first
*   iteration (noopiter): a plain first Newton step made the resistors' voltage-coefficient
*   expressions overflow in some mismatch samples, which voids the run. A shunt of 1e14 Ohm on every
*   node (18 fA at 1.8 V) keeps that from erroring, but gmin stepping still lands on the xhigh_po
*   bodies' negative branch (VREF at -10 V) or on the high-current state (VREF at VDD) at times: a
*   solution with VREF off 0.3 to 0.9 V is solved once more with 1e12 Ohm (at most 1.8 pA a node).
*   15 of the 55 runs of 2026-12-26 took the second try, and each found the running state there.
* Measures:
*   vref_mv       VREF at VDD = {vdd}
*   iq_ua         the reference's supply current at VDD = {vdd}, through VIQ: the divider's left out
*   vref155_mv    VREF at VDD = 1.55 V
*   vref_reg_mv   VREF(1.55 V) - VREF({vdd})
*   vg_v          the gate line at VDD = 1.55 V, for the headroom table
*   op_tries, op155_tries   1, or 2 where the first solution was off the running range
VIQ vdd vddr 0
XREF vddr 0 vref rdy rh vbn vf bor18_ref
XRDH vdd rh 0 res_rdh
XRDL rh 0 0 res_rdl
VDD vdd 0 {vdd}
.nodeset v(xref.vg) = 0.8 v(xref.a) = 0.6 v(xref.b) = 0.6 v(xref.nb8) = 0.55 v(vref) = 0.6
+ v(xref.t) = 0.2 v(xref.xl) = 0.8 v(vbn) = 0.5 v(xref.x) = {vdd} v(xref.su) = 0
+ v(xref.vh) = 0.2 v(rdy) = {vdd} v(rh) = {vdd * 9 / 21} v(vf) = 0.6 v(xref.a70) = 0.46
+ v(xref.t2) = 0.2 v(xref.t3) = 0.15 v(xref.vs) = 0.1

.control
set num_threads = 1
option noopiter rshunt=1e14
op
* a solution off the running range is the bodies' negative branch: once more, shunted harder
let tries = 1
if v(vref) < 0.3 or v(vref) > 0.9
  option rshunt=1e12
  reset
  op
  let tries = 2
end
let vref_mv = 1000 * v(vref)
let iq_ua = 1e6 * i(viq)
echo "vref_mv = $&vref_mv"
echo "iq_ua = $&iq_ua"
echo "op_tries = $&tries"
set vtop = "$&vref_mv"
alter vdd dc = 1.55
op
let tries = 1
if v(vref) < 0.3 or v(vref) > 0.9
  option rshunt=1e12
  reset
  alter vdd dc = 1.55
  op
  let tries = 2
end
let vref155_mv = 1000 * v(vref)
let vref_reg_mv = vref155_mv - $vtop
let vg_v = v(xref.vg)
echo "vref155_mv = $&vref155_mv"
echo "vref_reg_mv = $&vref_reg_mv"
echo "vg_v = $&vg_v"
echo "op155_tries = $&tries"
.endc
.end
