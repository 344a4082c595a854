# headroom_margin_mv, attempt 2: the tails' ranges and rout asked of the sizer

The group of amp_nb (amp_nb, amp_nt, rdy_nt, rdy_ns) was asked for the ranges that the reference
gives it over the 15 points, with amp_nt's knee under its least Vds: amp_nb {0.39 0.65}, amp_nt
{0.18 0.35} with rout_min 380 MOhm, rdy_nt {0.13 0.35}, rdy_ns {0.1 0.2} V (designs/bor18/sources.tcl).
1 GOhm and 450 MOhm were out of the sizer's reach over that range (405 MOhm at most, at sf, 125 C, in
7,303 um2). `make bor18-record` gave the group stk_n_a_n3_f1_w8_l4 (3 x 4 um deep, 8 x Wmin) for
stk_n_a_n2_f1_w2_l1, then `make bor18` and `signoff run signoff/bor18.toml --only pex,spec -j 3`
(2026-12-26, 12 minutes 10 s), 15 points:

| row | as built | attempt 2 |
|---|---|---|
| headroom_margin_mv, amp_nb | -104.2 mV (sf, 125 C) | 5.8 mV (sf, 125 C), met at the 14 points that ran |
| headroom_margin_mv, amp_nt | -172.0 mV (fs, 125 C) | -3.4 mV (fs, 125 C; 183.3 mV across, knee 186.7 mV) |
| headroom_margin_mv, rdy_nt | -238.4 mV (fs, -40 C) | -62.3 mV (fs, -40 C) |
| headroom_margin_mv, rdy_ns | -255.0 mV (fs, 125 C) | -47.2 mV (fs, 125 C) |
| headroom_margin_mv, ss, 27 C | ran | the op run left the running state: no figure |
| ref_startup_rdy_frac | 0.997 or more | -1.7e-6 at sf, -40 C: the reference stayed at zero current after the 1 us power-up |
| rdy_threshold_v | 1.388 to 1.407 V | 1.454 V at ff, 125 C (VREF 218 mV where RDY fell); RDY never fell at ss, 125 C |
| dip_rdy_hold_frac, dip_rdy_drop_us, rdy_fall_us | figures at every point | at ss, 27 C RDY never rose: no figure |
| pred_rout_err_pct (tt) | 5.58 % | 15.97 % (rdy_nt) |
| vref_sigma_pct | 0.765 % | 0.978 % |
| ref_startup_us, 1 us ramp | 123.3 us (sf, -40 C) | 150.1 us (sf, -40 C) |

vref_reg_mv and ref_iq_ua stayed met. ref_startup_rdy_frac, met before, broke at sf, -40 C, and RDY's rows broke at ss. The longer stacks
put about 200 um2 of gate on VBN, which ref_pb's 25 nA charges; a bias that lags the core's current
after the power-up's overshoot is the likely cause, not shown by these runs. Reverted. The
headroom figures show what the sizer's rout does for the tails; rdy_ns stays under its 157 mV of weak
inversion at 125 C whatever its stack.
