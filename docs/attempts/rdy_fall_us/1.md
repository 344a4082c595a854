# rdy_fall_us, attempt 1: an lvt pair, and rdy_cc on RH

Comparator 1 alone, on an nfet_01v8 pair of one 1.68 um finger with RH from a 17 MOhm divider inside the
cell, let RDY fall only 1.4 us after a 50 ns fall of VDD to 1.2 V; the pair's tail sat at 34 mV at fs,
-40 C. The pair became nfet_01v8_lvt, and rdy_cc (a pfet's gate from RH to VDD) was added to pass part
of a fast edge of VDD to RH at once (schematic runs, 2026-12-25, build/scratch, not committed). Both are
kept. The next fall time recorded, on the extracted layout after the filter, comparator 2 and the
ladder's stand-in had been added, was 1.8 us at tt, -40 C (attempt 2).
