# vref_sigma_pct, attempt 1: the reference as first built

The loop's sources sized for ref_p2 at 1 %, ref_p3 at 0.5 % and amp_po at 0.9 % (10,732 um2 of sized
sources). Over 40 mismatch samples at tt, 27 C, sigma/mean of VREF was 0.911 % on the schematic before
RDY, and 0.880 % on the extracted layout with RDY (`signoff run signoff/bor18.toml -j 8`, 2026-12-25),
against 0.75 %. The mismatch budget in docs/bor18.md ("The reference on its extracted layout") puts
ref_p3 against ref_p1 (0.5 %) and R3 (0.29 %) first.
