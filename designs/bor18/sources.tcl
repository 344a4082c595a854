# The current sources and mirrors of bor18's reference (architecture, sections 5.1 to 5.3), sized by
# `danis size` into the size record designs/bor18/sizes.tcl. One line a source: source NAME {key value ...}.
# The devices that are no source (the amplifier's pair, the start-up's switches) are described in
# designs/bor18/cells.tcl. Voltages: VDD 1.55 to 1.8 V; VEB of the PNP array at 100 nA 0.40 V (ff,
# 125 C) to 0.76 V (ss, -40 C) (docs/bor18.md); VREF about 0.6 V.

# The core: three pfet_01v8 branches on the gate line VG that the loop amplifier drives. ref_p1 feeds
# Q1's emitter (node A) and R2a, ref_p2 the node B (R1 to Q8, and R2b), ref_p3 R3 (VREF). Each branch
# carries dVBE/R1 + VEB/R2, 200 nA. abs(Vds) = VDD - VEB: 0.79 to 1.40 V; ref_p3's VDD - VREF.
# ref_p3's mismatch to ref_p1 is VREF's; ref_p2's moves dVBE by VT x its error (R13: 0.5 % into R3).
source ref_p1 {device pfet_01v8 kind source current 200n vds {0.7 1.45} rout_min 500meg}
source ref_p2 {device pfet_01v8 kind mirror of ref_p1 ratio 1 vds {0.7 1.45} rout_min 500meg sigma_max_pct 1}
source ref_p3 {device pfet_01v8 kind mirror of ref_p1 ratio 0.5 vds {0.8 1.3} rout_min 1G sigma_max_pct 0.5}
# The amplifier's bias, into amp_nb's diode.
source ref_pb {device pfet_01v8 kind mirror of ref_p1 current 25n vds {0.8 1.45} current_tol_pct 20}
# The start-up's two senses of the core's current, one device each: ref_ps pulls the node X up once
# any current flows; ref_pu pulls the enable SU up until VREF turns su_na on.
source ref_ps {device pfet_01v8 kind mirror of ref_p1 current 7n vds {0.1 1.8} current_tol_pct 50}
source ref_pu {device pfet_01v8 kind mirror of ref_p1 current 7n vds {0.1 1.8} current_tol_pct 50}

# The loop amplifier: an nfet_01v8 pair (B on amp_in1, the load's diode side; A on amp_in2, the
# output's side) on the tail amp_nt, whose gate is amp_nb's diode fed by ref_pb; a pfet mirror load,
# amp_pl the diode and amp_po the output into VG. VG = VDD - VSG of the core: 0.52 V (sf, -40 C,
# VDD 1.55 V) to 1.16 V (ff, 125 C, VDD 1.8 V). Both drains of the pair follow VDD (amp_pl's diode and
# VG), so that VDD moves the pair alike on both sides. The load's mismatch is the amplifier's offset:
# sigma x n VT, 0.9 % is 0.3 mV at 12.5 nA. amp_pl's diode sets XL, the drain of amp_in1, and its
# stack sets the load's pole; both decide whether the loop comes back from the 1 us power-up's
# overshoot. Runs of 2026-12-26: at 0.98 V of VSG (8 x 4 um deep) the schematic settled in its
# high-current state; on the extracted layout 3 x 4 um deep (vgs_max 1.05) left it dead after the
# overshoot at sf, -40 C (VREF 10 mV at 150 us); 7 x 1 um of 32 x Wmin found the high-current state in
# the ref bench's operating point at tt, 27 C. The load of 6288cbc, pinned below, came back at all 15 points.
source amp_nb {device nfet_01v8 kind source current 25n vds {0.12 0.6}}
source amp_nt {device nfet_01v8 kind mirror of amp_nb ratio 1 vds {0.12 0.45} rout_min 100meg}
source amp_pl {device pfet_01v8 kind source current 12.5n vds {0.5 1.1} vgs_max 1.05 pin {n 7 w 16 lunit 1 copies 10}}
source amp_po {device pfet_01v8 kind mirror of amp_pl ratio 1 vds {0.5 1.2} rout_min 5G sigma_max_pct 0.9}

# RDY's comparator (architecture, section 5.1; finding R15): VDD is above RDY's threshold when the
# ladder's tap RH (9/21 of VDD) is above VF (VREF filtered). An nfet pair on the tail rdy_nt (two of
# amp_nb's unit, 55 nA from ref_pb's diode) compares them; rdy_po (four devices of ref_p1's stack,
# 27.6 nA) is the only load, on the RH side. rdy_po is half the tail, so the pair of equal halves turns
# where RH = VF, whatever the temperature. Its output VH is low above the threshold; rdy_po lifts VH
# once VDD falls below it, and RDY must fall within 1 us: 13.8 nA took 1.4 us on the schematic; 27.6
# nA takes up to 1.3 us at -40 C on the extracted layout, where VH holds about 50 fF of wiring, and
# 41.4 nA 1.09 us at ss, -40 C, for 28 nA more of supply current (2026-12-25).
source rdy_nt {device nfet_01v8 kind mirror of amp_nb ratio 2 vds {0.12 0.45}}
source rdy_po {device pfet_01v8 kind mirror of ref_p1 current 28n vds {0.1 1.8} current_tol_pct 50}
# RDY's second comparator (sag): the same pair on the tail rdy_ns (two of amp_nb's unit) compares VF
# (VREF filtered) with A70 (7/10 of VEB at node A); rdy_ps loads the VF side. Its output VS is high
# while VF is under A70: a reference that sags under its floor (VREF falls with the current, VEB only
# with its logarithm) drops RDY, where RH against a sagging VREF would raise it. rdy_ps has three
# devices of ref_p1's stack, as ref_pb has, whose current the tail's diode carries: half the tail at any
# core current, as in comparator 1.
source rdy_ns {device nfet_01v8 kind mirror of amp_nb ratio 2 vds {0.12 0.45}}
source rdy_ps {device pfet_01v8 kind mirror of ref_p1 current 28n vds {0.1 1.8} current_tol_pct 50}

# The comparator bor18_cmp: VTAP against VREF on an nfet_01v8_lvt pair (cmp_in, designs/bor18/cells.tcl)
# on the tail cmp_nt, eight of amp_nb's unit, loaded by the pfet mirror cmp_pl (the diode, on VREF's
# side) and cmp_po (on VTAP's side, the output OA). The load's mismatch is the comparator's offset.
# The tail's 209 nA sets how fast OA swings, and with it most of the deglitch and all of the rise. A
# 20 mV step took CMPO 4.2 to 4.9 us to rise on a 104 nA tail and 2.3 to 2.7 us on this one
# (extracted, 15 points, 2026-12-26). cmp_pl's Vsg is held to 1.0 V so that the pair keeps its drains
# above the tail from RDY's threshold up.
source cmp_nt {device nfet_01v8 kind mirror of amp_nb ratio 8 vds {0.12 0.45}}
source cmp_pl {device pfet_01v8 kind source current 104n vds {0.4 1.0} vgs_max 1.0}
source cmp_po {device pfet_01v8 kind mirror of cmp_pl ratio 1 vds {0.2 1.2} sigma_max_pct 1.5}

# The deglitch: cmp_nd discharges the capacitor cmp_cg once OA has risen.
source cmp_nd {device nfet_01v8 kind mirror of amp_nb ratio 1 vds {0.4 1.8} current_tol_pct 20}

# The release timer in bor18_out: tmr_nb (one unit of amp_nb's stack on VBN) feeds the 4-deep diode
# tmr_pd; src_delay mirrors it and charges the capacitor tmr_cg from 0 V while CMPO and RDY are high.
# src_delay's depth is the design's: at one device deep it carries about three times as much.
source tmr_nb {device nfet_01v8 kind mirror of amp_nb ratio 1 vds {0.4 1.3} current_tol_pct 20}
source tmr_pd {device pfet_01v8 kind source current 25n vds {0.5 1.2} pin {n 4}}
source src_delay {device pfet_01v8 kind mirror of tmr_pd ratio 1 vds {0.7 1.8} rout_min 500meg}
