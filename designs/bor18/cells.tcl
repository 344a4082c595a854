# bor18's stacks that are no current source, in the keys of danis::desc, each named: the reference's
# amplifier pair and its start-up. The sized sources are in the size record designs/bor18/sizes.tcl.
# Read as data by danis::desc::read_list; drawn by the generator and netlisted like the sources.

# The loop amplifier's nfet_01v8 pair, 2 x 4 um deep (the gate of 8 x 1 um in a quarter of the
# instances), 6.72 um fingers: amp_in1 (gate B, the load's diode side) 10 copies, amp_in2 (gate A, the
# output side) 11. The 1.1 ratio gives the pair an offset of n VT ln 1.1, about 3.2 mV at 27 C, that
# pulls VG down while A and B are equal: where the PNPs carry nothing and A = B = I x R2, the loop then
# raises the current instead of resting there. At the operating point it adds to dVBE as a PTAT
# voltage. 538 and 591 um2 of gate keep the pair's own
# mismatch near 0.2 mV.
cell {name amp_in1 device nfet_01v8 n 2 f 1 w 16 lunit 4 copies 10}
cell {name amp_in2 device nfet_01v8 n 2 f 1 w 16 lunit 4 copies 11}

# The start-up. X is pulled up by ref_ps once the core carries any current, and held low at power-up
# by su_cap (about 100 fF to VSS) and su_leak (off, its leakage only). While X is low, su_ip pulls the
# enable SU up; while VREF is below su_na's threshold, ref_pu does. su_nx (gate X) and su_na (gate VREF)
# in series pull SU down once both are up; SU on su_pd pulls the gate line VG down.
cell {name su_leak device nfet_01v8 n 1 f 1 w 1 lunit 1}
cell {name su_cap device nfet_01v8 n 1 f 1 w 16 lunit 1 copies 2}
cell {name su_ip device pfet_01v8 n 1 f 1 w 1 lunit 1}
cell {name su_nx device nfet_01v8 n 1 f 1 w 1 lunit 1}
cell {name su_na device nfet_01v8 n 2 f 1 w 2 lunit 1}
cell {name su_pd device nfet_01v8 n 1 f 1 w 2 lunit 1}

# RDY. rdy_in is the pair of its comparators, two copies a side: in the first, gates on RH (drain
# VH) and VF, VREF filtered (drain VDD), each side with an rdy_iq beside it, on RH and on VREF; in the
# second, on VF (drain VS) and A70 (drain VDD).
# nfet_01v8_lvt, 2 x 1 um deep, two 3.36 um fingers: at 0.6 V on their gates, the nfet_01v8 pair
# first drawn (one 1.68 um finger) left its tail 34 mV at fs, -40 C, too little for the tail's
# mirror, and the comparator turned with RH 39 mV above VREF, at VDD = 1.459 V (schematic run,
# 2026-12-25).
# RDY = NOR(VH, SU, VS): high when VDD is above the threshold, the start-up has let go (VREF above
# su_na's threshold, the core carrying current) and VREF is not sagging. The NOR's nfets (rdy_nn) are
# four times as wide as its series pfets (rdy_np), so that it turns while VH is still low. They are
# nfet_01v8: as nfet_01v8_lvt they turned RDY 0.2 to 0.5 us sooner at -40 C,
# but at ff, 125 C the one on VH conducted at VH's low level (0.17 V, the pair's tail node), 160 nA
# through the NOR (schematic, 2026-12-25). Its devices are logic of 1 um length, because a short pfet
# leaks.
cell {name rdy_in device nfet_01v8_lvt n 2 f 1 w 8 lunit 1 copies 2}
# rdy_iq, an eighth of rdy_in's width: comparator 1's VREF device, and its match on RH. Drawn small so
# that a VREF sagged in a dip takes little from the VF side, but its narrow lvt fingers carry about as
# much as rdy_in's at equal gates, so VREF weighs about as much as VF on that side.
cell {name rdy_iq device nfet_01v8_lvt n 2 f 1 w 2 lunit 1 copies 1}
# rdy_cc, a pfet's gate from RH to VDD (20 um2, up to 0.17 pF), passes a fast edge of VDD to RH at
# once, in part: RH sees 1.6 MOhm from the ladder (its stand-in res_rdh, res_rdl) on its own 0.2 pF of
# wiring and gate, 0.3 us. The gate's capacitance falls as VDD falls (the pfet leaves inversion), and
# RH's share of an edge stays under the ladder's 9/21, so that a fall to 1.5 V never takes RH under
# VREF. On the 15 MOhm divider first tried, RH lagged: RDY fell 1.4 us after a 50 ns fall to 1.2 V
# (schematic, tt, 27 C); a pfet and an nfet gate sized to divide the edge as the resistors do divided
# it at 0.23, the pfet's share shrinking on the edge, and RDY did not fall at all on the extracted
# layout at tt, -40 C (2026-12-25).
cell {name rdy_cc device pfet_01v8 n 3 f 1 w 16 lunit 1}
# rdy_cf, nfet_01v8_lvt gates of 107 um2 from VF to VSS (about 0.9 pF where inverted), the capacitor
# of RDY's filter of VREF (res_rdf).
cell {name rdy_cf device nfet_01v8_lvt n 4 f 1 w 16 lunit 1 copies 4}
cell {name rdy_np device pfet_01v8 n 1 f 1 w 1 lunit 1}
cell {name rdy_nn device nfet_01v8 n 1 f 1 w 4 lunit 1}

# The trim ladder's mux and hysteresis switch (bor18_ladder, written by danis::ladder from
# designs/bor18/trim.tcl). The mux's nfets and the inverters are 1 um long: an off switch's leakage
# flows through the tap's impedance (1.6 MOhm at code 8), and a short pfet leaks. lad_hs shorts the
# hysteresis segment (217 kOhm) with four 1.68 um fingers, about 1 % of it when on.
cell {name lad_sw device nfet_01v8 n 1 f 1 w 1 lunit 1}
cell {name lad_ip device pfet_01v8 n 1 f 1 w 1 lunit 1}
cell {name lad_in device nfet_01v8 n 1 f 1 w 1 lunit 1}
cell {name lad_hs device pfet_01v8 n 1 f 4 w 4 lunit 1}

# The comparator bor18_cmp. cmp_in is its pair, one instance on VTAP and one on VREF: nfet_01v8_lvt,
# the device that leaves the tail most room at 0.6 V on the gates (`tclsh tools/headroom_cmp.tcl`),
# 4 x 1 um deep, 6 copies of 6.72 um, 161 um2 of gate a side.
cell {name cmp_in device nfet_01v8_lvt n 4 f 1 w 16 lunit 1 copies 6}

# The deglitch, a current-starved inverter from OA into the capacitor cmp_cg at DG. cmp_ps pulls DG up
# at once while OA is low; once OA rises, cmp_ns lets cmp_nd (26 nA from VBN) discharge cmp_cg, and
# the NAND turns when DG has fallen about 0.9 V. OA's own swing is most of the delay (CMPO's rise, all
# swing, takes 2.3 to 2.7 us), so cmp_cg is small. cmp_ps and cmp_ns are small because OA drives their
# gates: with two copies of cmp_pl's stack as cmp_ps, OA rose 0.25 V in 15 us and CMPO never fell
# (schematic, tt, 27 C, on a 26 nA tail). cmp_ns is 2 x 1 um deep so that
# it barely conducts at OA's low level, 0.21 V (sf, -40 C) to 0.36 V (ff, 125 C) on the extracted cell.
cell {name cmp_ps device pfet_01v8 n 1 f 1 w 2 lunit 1}
cell {name cmp_ns device nfet_01v8 n 2 f 1 w 1 lunit 1}
cell {name cmp_cg device nfet_01v8 n 1 f 1 w 4 lunit 1}
# CMPO = AND(DG, RDY), a NAND and an inverter of 1 um logic devices, so that RDY forces CMPO low at once
cell {name cmp_lp device pfet_01v8 n 1 f 1 w 1 lunit 1}
cell {name cmp_ln device nfet_01v8 n 1 f 1 w 2 lunit 1}

# The release timer's switch, capacitor and threshold. tmr_sw holds VCAP at 0 V while NR is high
# (CMPO or RDY low). tmr_cg is pfet gates of 215 um2 from VCAP to VDD, inverted from VCAP = 0 V to
# within a threshold of VDD, so its capacitance holds over the ramp that the threshold reads. The
# inverter tmr_ip / tmr_in reads VCAP; its 2 um deep devices keep the current through it small while
# VCAP passes its threshold.
cell {name tmr_sw device nfet_01v8 n 1 f 1 w 2 lunit 1}
cell {name tmr_cg device pfet_01v8 n 4 f 1 w 16 lunit 4 copies 2}
cell {name tmr_ip device pfet_01v8 n 2 f 1 w 1 lunit 1}
cell {name tmr_in device nfet_01v8 n 2 f 1 w 1 lunit 1}

# The output stage bor18_out: RSTN = NOR(NR, TB), NR = NAND(CMPO, RDY) and TB the timer's inverter.
# While the inputs are low the NAND's pfets (out_lp) pull NR up with VDD and out_pd pulls RSTN down,
# from VDD = 0.6 V up. On a 1 V/ms power-up from 0 V the race below 0.6 V is between NR's pull-up and
# RSTN's, which VDD's coupling to RSTN helps, so out_lp is pfet_01v8_lvt and RSTN's pull-ups out_pp,
# two in series, are 4 x 1 um deep. With pfet_01v8 in out_lp RSTN stood at 0.16 V at VDD = 0.6 V
# (extracted, fs, -40 C, before the timer). out_lp is 4 x 1 um deep and 0.42 um wide because an lvt
# pfet leaks: two of one 3.36 um device took 156 nA at fs, 125 C while RSTN was high, these two
# 7.5 nA. The other pfets are 1 um long, because a 0.15 um pfet leaks 160 nA/um at ff, 125 C.
cell {name out_lp device pfet_01v8_lvt n 4 f 1 w 1 lunit 1}
cell {name out_ln device nfet_01v8 n 1 f 1 w 2 lunit 1}
cell {name out_pp device pfet_01v8 n 4 f 1 w 1 lunit 1}
cell {name out_pd device nfet_01v8 n 1 f 1 w 8 lunit 1}
