# bor18's stacks that are no current source, in the keys of danis::desc, each named: the reference's
# amplifier pair and its start-up. The sized sources are in the size record designs/bor18/sizes.tcl.
# Read as data by danis::desc::read_list; drawn by the generator and netlisted like the sources.

# The loop amplifier's nfet_01v8 pair, 8 x 1 um deep, 6.72 um fingers: amp_in1 (gate B, the load's
# diode side) 10 copies, amp_in2 (gate A, the output side) 11. The 1.1 ratio gives the pair an offset
# of n VT ln 1.1, about 3.2 mV at 27 C, that pulls VG down while A and B are equal: where the PNPs
# carry nothing and A = B = I x R2, the loop then raises the current instead of resting there. At
# the operating point it adds to dVBE as a PTAT voltage. 538 and 591 um2 of gate keep the pair's own
# mismatch near 0.2 mV.
cell {name amp_in1 device nfet_01v8 n 8 f 1 w 16 lunit 1 copies 10}
cell {name amp_in2 device nfet_01v8 n 8 f 1 w 16 lunit 1 copies 11}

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

# RDY (architecture, section 5.1; finding R15). Two copies of rdy_in are the comparator's pair, one
# with its gate on RH (drain VH), one on VREF (drain VDD); nfet_01v8_lvt, 2 x 1 um deep, two 3.36 um
# fingers. At 0.6 V on their gates, the nfet_01v8 pair first drawn (one 1.68 um finger) left its tail
# 34 mV at fs, -40 C, too little for the tail's mirror: the comparator then turned with RH 39 mV above
# VREF, at VDD = 1.459 V (schematic run, 2026-12-25). RDY =
# NOR(VH, SU): high when VDD is above the threshold and the start-up has let go (VREF above su_na's
# threshold, the core carrying current). The NOR's nfets are four times as wide as its series pfets,
# so that it turns while VH is still low: RDY falls soon after VH starts to rise. Its devices are
# logic of 1 um length (a short pfet leaks: architecture, section 5.2).
cell {name rdy_in device nfet_01v8_lvt n 2 f 1 w 8 lunit 1 copies 2}
# rdy_cc, a pfet's gate from RH to VDD (20 um2, about 0.17 pF), makes the divider follow a fast edge of
# VDD at once: without it RH lags by the divider's 4.4 MOhm on RH's own capacitance, about 0.3 us, and
# a 50 ns fall to 1.2 V dropped RDY after 1.4 us; with it, after 0.53 us (schematic, tt, 27 C). It is
# larger than the 24/31 of RH's capacitance that would only match the divider, so that RH falls below
# VREF at once although VDD's edge drags VREF down too (by 0.24 V on that edge).
cell {name rdy_cc device pfet_01v8 n 3 f 1 w 16 lunit 1}
cell {name rdy_np device pfet_01v8 n 1 f 1 w 1 lunit 1}
cell {name rdy_nn device nfet_01v8 n 1 f 1 w 4 lunit 1}
