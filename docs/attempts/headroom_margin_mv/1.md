# headroom_margin_mv, attempt 1: the amplifier's pair at four times its W/L

The amplifier's tail amp_nt sits at A less the pair's VGS, 184 mV at fs, 125 C, where its knee is
356 mV. The pair (designs/bor18/cells.tcl) went from 2 x 4 um deep, 10 and 11 copies, to one 4 um unit,
20 and 22 copies: the same gate area and kit instances at four times the W/L, so that its VGS falls by
about n VT ln 4 and the tail rises. The sizes were unchanged (`make bor18-record`), `make bor18`, then
`signoff run signoff/bor18.toml --only pex,spec -j 3` (2026-12-26, 6 minutes 10 s), 15 points:

| row | as built | attempt 1 |
|---|---|---|
| headroom_margin_mv, amp_nt | -172.0 mV (fs, 125 C; 184.3 mV across) | -123.1 mV (fs, 125 C; 233.2 mV across) |
| headroom_margin_mv, least | -399.6 mV (ref_ps) | -399.7 mV (ref_ps) |
| vref_sigma_pct, 40 samples | 0.765 % | 29.6 %: sample 15 at VREF 1.773 V, the high-current state; 0.779 % without it |
| vref_reg_mv | -0.493 to -0.131 mV | -1.187 to -0.204 mV |
| rdy_threshold_v | 1.388 to 1.407 V | 1.366 to 1.424 V |
| dip_rdy_drop_us | 0.18 us, 4 points under 1 us | 0.70 us, 2 points under |
| rdy_fall_us | 0.74 to 1.92 us, 11 points over | 0.70 to 1.97 us, 10 over |
| ref_startup_us, 1 us ramp | 123.3 us (sf, -40 C) | 146.7 us (sf, -40 C) |

ref_iq_ua, dip_rdy_hold_frac, ref_startup_rdy_frac and the pred rows stayed met. The shorter pair lets
the ref bench's operating point find the high-current state in one mismatch sample, and it lowers the
loop's gain (vref_reg_mv three times as large) and slows the start-up. Reverted.
