# rdy_fall_us, attempt 3: a stronger pull-up of VH

rdy_po, the load that lifts VH once VDD falls below RDY's threshold, at 41.4 nA instead of 27.6 nA
(a run of 2026-12-25, build/scratch, not committed): RDY fell 1.09 us after VDD at ss, -40 C,
still over 1 us, and ref_iq_ua read 0.98 uA at ff, 125 C against 0.9 uA. rdy_po stayed at 27.6 nA.
On the re-sized reference RDY falls 0.74 to 1.92 us after VDD, the slowest at ss, -40 C (`signoff run
signoff/bor18.toml -j 8`, 2026-12-26).
