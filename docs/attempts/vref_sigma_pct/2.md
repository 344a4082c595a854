# vref_sigma_pct, attempt 2: tighter mirrors asked of the sizer

The sizer was asked for ref_p2 at 0.5 %, ref_p3 at 0.35 % and amp_po at 0.5 % (`danis size` on a copy of
designs/bor18/sources.tcl, 2026-12-25). It found stacks for every bound, in 34,400 um2 of sized sources:
ref_p1 and ref_p2 9,321 um2 each, ref_p3 4,715 um2, amp_pl and amp_po 4,678 um2 each. That is more than
the block's 40,000 um2 leaves for them, so the record was not built and not simulated. The 1.55 V
supply keeps the core's pfets in weak inversion, where a mirror's current mismatch falls only with gate
area.
