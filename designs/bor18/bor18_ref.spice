* bor18_ref: the reference of bor18, hand-written.
* A current-mode core: ref_p1, ref_p2 and ref_p3 on the gate line VG feed node A (Q1's emitter and
* R2a), node B (R1 to Q8's emitters, and R2b) and R3 (VREF). The amplifier (amp_in1 on B, amp_in2 on A,
* load amp_pl / amp_po, tail amp_nt biased by ref_pb into amp_nb) holds A and B equal. The start-up
* pulls VG down through su_pd while X is low (no core current) or while VREF is below su_na's
* threshold. Every instance is a cell of build/bor18 (make bor18): a sized source, a stack of
* designs/bor18/cells.tcl, a resistor of designs/bor18/res.tcl, or the PNP array.
* RDY. RH is 9/21 of VDD, from outside: the block's trim ladder, or in the benches its stand-in
* res_rdh and res_rdl; rdy_cc passes fast edges of VDD to RH.
* Comparator 1: rdy_in on RH against rdy_in on VF (VREF through the 5 us filter res_rdf, rdy_cf), an
* rdy_iq on each side, on RH and on VREF itself (an eighth of the width, about as strong), on the
* tail rdy_nt, loaded by rdy_po on the RH side alone, pulls VH low once RH is above both (VDD above
* 1.40 V). The filter holds VF through a dip that sags VREF; rdy_iq on VREF holds VH high at once
* while VREF runs far above its value after the start-up's kick, where VF still lags.
* Comparator 2: rdy_in on VF and A70 (7/10 of VEB, a tap of R2a) on rdy_ns, loaded by rdy_ps on the
* VF side, pulls VS low while VF is above A70: the PNPs conduct and the reference is not sagging
* under its floor.
* RDY = NOR(VH, SU, VS): VDD above the threshold, the start-up let go, and VREF not sagging.
* VBN, the gate of amp_nb's diode, is a port: the comparator mirrors its tails from it. VF is a port:
* the comparator reads the reference there, so that its input pair loads the filter and not R3, on
* which the start-up senses VREF.
.subckt bor18_ref VDD VSS VREF RDY RH VBN VF
* The core.
XP1 A VG VDD VDD ref_p1
XP2 B VG VDD VDD ref_p2
XP3 VREF VG VDD VDD ref_p3
XQ A NB8 VSS VSS bor18_pnp
XR1 B NB8 VSS res_r1
XR2A A A70 VSS res_r2ah
XR2L A70 VSS VSS res_r2al
XR2B B VSS VSS res_r2b
XR3 VREF VSS VSS res_r3
* The loop amplifier.
XPB VBN VG VDD VDD ref_pb
XNB VBN VBN VSS VSS amp_nb
XNT T VBN VSS VSS amp_nt
XIN1 XL B T VSS amp_in1
XIN2 VG A T VSS amp_in2
XPL XL XL VDD VDD amp_pl
XPO VG XL VDD VDD amp_po
* The start-up.
XPS X VG VDD VDD ref_ps
XLK X VSS VSS VSS su_leak
XCX VSS X VSS VSS su_cap
XIP SU X VDD VDD su_ip
XPU SU VG VDD VDD ref_pu
XNX SU X SN VSS su_nx
XNA SN VREF VSS VSS su_na
XPD VG SU VSS VSS su_pd
* RDY.
XRCC VDD RH VDD VDD rdy_cc
XRNT T2 VBN VSS VSS rdy_nt
XRIA VH RH T2 VSS rdy_in
XRDF VREF VF VSS res_rdf
XRCF VSS VF VSS VSS rdy_cf
XRID VH RH T2 VSS rdy_iq
XRIB VDD VF T2 VSS rdy_in
XRIC VDD VREF T2 VSS rdy_iq
XRPO VH VG VDD VDD rdy_po
XSNT T3 VBN VSS VSS rdy_ns
XSIA VS VF T3 VSS rdy_in
XSIB VDD A70 T3 VSS rdy_in
XSPO VS VG VDD VDD rdy_ps
XRP1 RN1 VH VDD VDD rdy_np
XRP2 RN2 SU RN1 VDD rdy_np
XRP3 RDY VS RN2 VDD rdy_np
XRN1 RDY VH VSS VSS rdy_nn
XRN2 RDY SU VSS VSS rdy_nn
XRN3 RDY VS VSS VSS rdy_nn
.ends bor18_ref
