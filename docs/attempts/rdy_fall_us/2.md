# rdy_fall_us, attempt 2: one channel for VH, and lvt nfets in the NOR

On the extracted layout VH held about 50 fF of wiring across three channels, and RDY fell 1.8 us after
VDD at tt, -40 C. The comparators and the NOR were placed in two flipped rows that face one channel,
and the NOR's nfets were made nfet_01v8_lvt: 0.48 to 1.28 us at five points. Both are runs of
2026-12-25 (build/scratch, not committed; section RDY of "bor18: the block's cells as built"). The
lvt nfets were reverted, because at ff, 125 C the one on VH conducts at VH's low level (0.17 V), 160 nA
through the NOR, and ref_iq_ua read 0.99 uA against 0.9 uA. With nfet_01v8 again RDY fell 0.67 to
1.60 us after VDD on the extracted reference at the 15 points, over 1 us at 10. The rows are kept.
