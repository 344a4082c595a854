# ref_startup_us, attempt 3: a weaker start-up pull-down

1 and 4 MOhm in series with su_pd, so that the core overshoots less after the start-up's kick. One run
of the 1 us ramp on a copy of the schematic's netlist at tt, 27 C (build/scratch, 2026-12-25, not
committed): VREF within 1 % only after more than 80 us, against 63 us as built. The core overshot later,
the amplifier saturated and VREF sat at the rail for 15 to 35 us. Not kept.

Reaching 20 us needs the loop 3 to 4 times faster: the amplifier's current 3 to 4 times (60 to 80 nA
more supply current, against ref_iq_ua) or the gate lines 3 to 4 times smaller (the core's mismatch up
1.7 to 2 times, against vref_sigma_pct). On the extracted, re-sized reference the 1 us ramp settles in
34.7 to 123.3 us over the 15 points (docs/bor18.md, "The start-up").
