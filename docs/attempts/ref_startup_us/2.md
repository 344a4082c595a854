# ref_startup_us, attempt 2: a smaller load mirror

The amplifier's load mirror (amp_pl, amp_po) at 3 copies of its 10, so that its pole moves out (its
sigma about 1.6 % against the 0.9 % that vref_sigma_pct asks). One run of the 1 us ramp on a copy of the
schematic's netlist at tt, 27 C (build/scratch, 2026-12-25, not committed): VREF within 1 % after about
42 us, against 63 us as built and the row's 20 us. No undershoot, but the slow tail remained. Not kept.
