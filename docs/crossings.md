# Crossings of the specification's ranges

The specification (section Sign-off check, last paragraph) asks that, before the corners count as closed, each
block's shortest bench run once, outside CI, at the crossings its ranges allow that the four locked corners (tt;
slow: ss, 3.0 V, 125 C; cold: ss, 3.0 V, -40 C; fast: ff, 3.6 V, -40 C) do not cover. Review R12 adds the
conversion at the extremes of the input and reference common modes. `make crossings` runs them all; this page
holds the figures of its last run, failures included.

All figures are from the schematic: every block as transistors from the kit, with its estimated wire loads (the
configuration names no layout). The cells are those of commit 6fd989c, the last to change cells/ before the run.
Run: `make crossings` at commit 642c243 (main merged at ec581cc; ota_ac mended as below), 63 runs, two simulations
at once beside other work on the machine: 2 h 17 min; each conversion 23 to 28 minutes, settle 2.6 to 6.5 minutes,
comparator_t 2.4 to 3.3 minutes, every other run under a minute (signoff 1.6c, ngspice 45). An earlier run, on the
cells of 28cc462 (`make crossings` at 013dcdf and 265acb6), met every row as well and failed to run ota_ac at
slow_bcs (below).

## How it runs

- crossings/tempbridge-crossings.toml includes signoff/tempbridge.toml (its cells, benches and rows, and through
  it the locked limits) and adds the crossing corners as its own corners; signoff accepts the include
  (`signoff validate`: "The keys, types and limits are valid."). It lies outside signoff/, so CI does not run it.
- tools/crossings.py runs `signoff sim crossings/tempbridge-crossings.toml BENCH --corner CASE -j 1` (conv with
  `--at vin=0.32`) for each case and bench below, at most two at once, the conversions first, and writes
  build/crossings/results.json and results.md: every figure each run printed (read from the run's own log),
  signoff's verdict on each row of that bench, and the commits. A row that a figure misses is a result; a run that
  does not run ends `make crossings` with exit 1 after the other runs, and is named. It refuses to start while
  cells/, benches/, crossings/, python/, rtl/, signoff/, tools/ or the Makefile have uncommitted changes, so that
  the record names what ran. tests/test_crossings.py (run first by the target, and by make test) checks its reading of
  signoff's output and of the logs.
- The rows judged are each bench's rows in signoff/tempbridge.toml and the locked limits, at the crossing corner
  (`--corner` stands in for each row's own corners): int1_sign_d0, _d1, _dd and _nn; ota1_start_hi and _lo and
  ota1_vicm_rst (its own corner is cold); ota2_start_hi and _lo; pm_ota1, pm_ota2, pm_cm1 and pm_cm2 (stability);
  settle; conv_typ, conv_all, power and agree (conv). bias_op, ota_ac, lvlshift_t, clkgen_t and comparator_t have
  no row: their figures are printed.
- Parameters the benches read, each with a default that leaves a run at the locked corners as it was: `ib`, the
  bench's bias current (10 uA), in every deck with a bias current source (bias_op, ota_ac, int1_sign, ota1_start
  and ota2_start, one source a copy, stability, settle, offset, and the decks noise writes) and in conv; `dcm_in`
  and `dcm_ref`, the shifts of the bridge's and the reference's common mode from vdda/2 (0 V), in conv. Where a
  deck ramps its bias current up with the supply, the ramp ends at {ib}. signoff writes a corner's parameters as
  `.param` lines both before and after a deck, and ngspice keeps the last definition, so signoff's value wins over
  the deck's own `.param ib=10u`; a command bench gets them as SIGNOFF_IB, SIGNOFF_DCM_IN and SIGNOFF_DCM_REF (noise
  puts its `.param ib=10u` ahead of signoff's header, whose line then wins). conv scales the shifts with its
  supply ramp (each CM source is vdda times 0.5 + shift/vdd), so they hold from the end of the ramp on.
- With no parameter given each deck prints what main's prints: `signoff sim signoff/tempbridge.toml BENCH
  --corner tt -j 1` on a copy of main's tree at b13bb5a (whose cells and benches are those of ec581cc) and on
  this branch gave the same "name = number" lines, every one, for bias_op, ota_ac, int1_sign, ota1_start,
  ota2_start, stability, settle and noise, and for offset with `--samples 2` (the same x1 waveforms and
  post-processed figures, byte for byte). conv's deck, written by both trees' benches/conv.py at tt without a
  parameter, differs only in two comment lines. noise at ib_hi read vn_uvrms 8.9464 against 8.9402 at tt: the
  parameter reaches it.

## Cases

| case | MOS | vdda | vddd | temp | res, cap, hbt | parameters |
|---|---|---|---|---|---|---|
| tt (reference) | tt | 3.3 V | 1.2 V | 27 C | typical | |
| fast_hot_low | ff | 3.0 V | 1.08 V | 125 C | typical | |
| slow_bcs | ss | 3.0 V | 1.08 V | 125 C | best case: rppd and MIM 10 % low | |
| fast_wcs | ff | 3.6 V | 1.32 V | -40 C | worst case: rppd and MIM 10 % high | |
| ib_hi, ib_lo | tt | 3.3 V | 1.2 V | 27 C | typical | ib = 12 uA, 8 uA |
| cm_in_hi, cm_in_lo | tt | 3.3 V | 1.2 V | 27 C | typical | dcm_in = +150 mV, -150 mV |
| cm_ref_hi, cm_ref_lo | tt | 3.3 V | 1.2 V | 27 C | typical | dcm_ref = +50 mV, -50 mV |
| cm_shift_hi | tt | 3.3 V | 1.2 V | 27 C | typical | dcm_in = -150 mV, dcm_ref = +50 mV |
| cm_shift_lo | tt | 3.3 V | 1.2 V | 27 C | typical | dcm_in = +150 mV, dcm_ref = -50 mV |
| cm_shift_hi_cold | ss | 3.0 V | 1.08 V | -40 C | worst case | dcm_in = -150 mV, dcm_ref = +50 mV |
| cm_shift_lo_cold | ss | 3.0 V | 1.08 V | -40 C | worst case | dcm_in = +150 mV, dcm_ref = -50 mV |

Each p2 moves the Cs1 plates from the input CM to the reference CM, so OTA1's virtual ground moves by
dcm_ref - dcm_in: +200 mV in the cm_shift_hi cases and -200 mV in cm_shift_lo, the extremes the ranges allow; the
cold pair puts them where the input pair has the least headroom (the case of review R12).

Benches, one a block: bias_op (bias), ota_ac (ota), lvlshift_t, clkgen_t, comparator_t, int1_sign (int1),
ota1_start and ota2_start (each OTA's start-up in its integrator, two copies on their own bias cells), stability
(both OTAs' loops with their loads) and settle (integrator 1 on clkgen's phases); conv (the whole chip, one two-half
128-clock conversion at vin = +0.32 V) in the common-mode cases. lvlshift_t, clkgen_t and comparator_t are not run
in the ibias cases: their decks have no bias current, so a run there is the tt run again.

## Results

Rows: signoff's verdict, with the figure it judged. Figures: the main ones each bench printed, to four digits
(every figure is in build/crossings/results.md). All from `make crossings` at 642c243.

| case | bench | rows: signoff's verdict (figure) | figures printed (the main ones) | netlist, cells |
|---|---|---|---|---|
| tt | bias_op | no row | idd_bias_ua 22.98, idd_ota1_ua 56.11, idd_ota2_ua 28.43, vcmi_v 1.316, vcmo_v 1.397, vcmc_v 1.645, ocm1_err_mv 70.21, ocm2_err_mv 44.57 | schematic, 6fd989c |
| tt | ota_ac | no row | a0_db 65.45, ugf_mhz 21.49, pm_deg 88.35, pmcm_deg 89.54, slew_vus 32.83, idd_ua 56.1 | schematic, 6fd989c |
| tt | lvlshift_t | no row | tpd_rise_ns 0.24, tpd_fall_ns 1.119, duty_err_ns 0.8789, swing_frac 1.019, idd_ua 0.6956 | schematic, 6fd989c |
| tt | clkgen_t | no row | nonoverlap12_ns 6.653, nonoverlap21_ns 6.841, p1e_lead_ns 4.493, pc_rise_ns 125.7, p2e_width_ns 238.6, cmr_gap1_ns 7.009, cmr_gap2_ns 7.041, cmr_off_frac 0.01609, idd_ua 15.88 | schematic, 6fd989c |
| tt | comparator_t | no row | vos_mv 0.1, tdec_ns 2.39, tdl_ns 2.449, kick_mv 6.488, idd_ua 1.063 | schematic, 6fd989c |
| tt | int1_sign | int1_sign_d0 met (0.479516 V); int1_sign_d1 met (-0.319784 V); int1_sign_dd met (-0.0007502 V); int1_sign_nn met (-0.0007542 V) | step_d0_v 0.4795, step_d1_v -0.3198, step_dd_v -0.0007502, step_nn_v -0.0007542, qrefp_dd_pc 8.185e-07 | schematic, 6fd989c |
| tt | ota1_start | ota1_start_hi met (71.7148 mV); ota1_start_lo met (22.7122 mV); ota1_vicm_rst met (1.59319 V) | cm_err_hi_mv 71.71, cm_err_lo_mv 22.71, cmrst_hi_mv 70.67, cmrst_lo_mv 23.96, vicm_rst_v 1.593, settle_hi_clk 2, settle_lo_clk 6, cm_end_hi_mv 84.65, cm_end_lo_mv 54.3 | schematic, 6fd989c |
| tt | ota2_start | ota2_start_hi met (50.1535 mV); ota2_start_lo met (-13.2364 mV) | cm_err_hi_mv 50.15, cm_err_lo_mv -13.24, cmrst_hi_mv 45.18, cmrst_lo_mv -18.63, vicm_rst_v 1.539, settle_hi_clk 0, settle_lo_clk 6, cm_end_hi_mv 57.77, cm_end_lo_mv 35.5 | schematic, 6fd989c |
| tt | stability | pm_ota1 met (87.9881 deg); pm_ota2 met (80.9775 deg); pm_cm1 met (95.1886 deg); pm_cm2 met (89.3295 deg) | pm1_deg 87.99, pm2_deg 80.98, pmcm1_deg 95.19, pmcm2_deg 89.33 | schematic, 6fd989c |
| tt | settle | settle met (1.78735e-05 %) | err_pct 1.787e-05, window_ns 238.4, latch_lead_ns 135.8 | schematic, 6fd989c |
| fast_hot_low | bias_op | no row | idd_bias_ua 22.35, idd_ota1_ua 54.22, idd_ota2_ua 27.44, vcmi_v 1.209, vcmo_v 1.284, vcmc_v 1.508, ocm1_err_mv 63.61, ocm2_err_mv 42.49 | schematic, 6fd989c |
| fast_hot_low | ota_ac | no row | a0_db 64.6, ugf_mhz 17.18, pm_deg 88.15, pmcm_deg 89.43, slew_vus 30.48, idd_ua 54.22 | schematic, 6fd989c |
| fast_hot_low | lvlshift_t | no row | tpd_rise_ns 0.2859, tpd_fall_ns 1.516, duty_err_ns 1.23, swing_frac 1.018, idd_ua 0.7057 | schematic, 6fd989c |
| fast_hot_low | clkgen_t | no row | nonoverlap12_ns 7.096, nonoverlap21_ns 7.304, p1e_lead_ns 4.793, pc_rise_ns 131.2, p2e_width_ns 237.9, cmr_gap1_ns 7.545, cmr_gap2_ns 7.58, cmr_off_frac 0.01725, idd_ua 14.53 | schematic, 6fd989c |
| fast_hot_low | comparator_t | no row | vos_mv 0.1, tdec_ns 3.25, tdl_ns 3.302, kick_mv 6.137, idd_ua 1.059 | schematic, 6fd989c |
| fast_hot_low | int1_sign | int1_sign_d0 met (0.479482 V); int1_sign_d1 met (-0.319767 V); int1_sign_dd met (-0.0008151 V); int1_sign_nn met (-0.000817 V) | step_d0_v 0.4795, step_d1_v -0.3198, step_dd_v -0.0008151, step_nn_v -0.000817, qrefp_dd_pc 5.13e-06 | schematic, 6fd989c |
| fast_hot_low | ota1_start | ota1_start_hi met (59.7871 mV); ota1_start_lo met (17.4664 mV); ota1_vicm_rst met (1.4384 V) | cm_err_hi_mv 59.79, cm_err_lo_mv 17.47, cmrst_hi_mv 58.03, cmrst_lo_mv 17.57, vicm_rst_v 1.438, settle_hi_clk 2, settle_lo_clk 6, cm_end_hi_mv 71.99, cm_end_lo_mv 45.67 | schematic, 6fd989c |
| fast_hot_low | ota2_start | ota2_start_hi met (42.8008 mV); ota2_start_lo met (-14.6275 mV) | cm_err_hi_mv 42.8, cm_err_lo_mv -14.63, cmrst_hi_mv 37.74, cmrst_lo_mv -20.24, vicm_rst_v 1.394, settle_hi_clk 0, settle_lo_clk 6, cm_end_hi_mv 50.56, cm_end_lo_mv 30.47 | schematic, 6fd989c |
| fast_hot_low | stability | pm_ota1 met (88.8562 deg); pm_ota2 met (81.4942 deg); pm_cm1 met (95.6173 deg); pm_cm2 met (89.677 deg) | pm1_deg 88.86, pm2_deg 81.49, pmcm1_deg 95.62, pmcm2_deg 89.68 | schematic, 6fd989c |
| fast_hot_low | settle | settle met (1.78744e-05 %) | err_pct 1.787e-05, window_ns 237.5, latch_lead_ns 130.9 | schematic, 6fd989c |
| slow_bcs | bias_op | no row | idd_bias_ua 22.45, idd_ota1_ua 53.74, idd_ota2_ua 27.15, vcmi_v 1.208, vcmo_v 1.282, vcmc_v 1.507, ocm1_err_mv 62.44, ocm2_err_mv 42.3 | schematic, 6fd989c |
| slow_bcs | ota_ac | no row | a0_db 61.87, ugf_mhz 17.85, pm_deg 87.9, pmcm_deg 89.29, slew_vus 33.75, idd_ua 53.74 | schematic, 6fd989c |
| slow_bcs | lvlshift_t | no row | tpd_rise_ns 0.4524, tpd_fall_ns 1.941, duty_err_ns 1.488, swing_frac 1.015, idd_ua 0.6192 | schematic, 6fd989c |
| slow_bcs | clkgen_t | no row | nonoverlap12_ns 6.762, nonoverlap21_ns 7.055, p1e_lead_ns 4.359, pc_rise_ns 113.1, p2e_width_ns 238.5, cmr_gap1_ns 7.346, cmr_gap2_ns 7.384, cmr_off_frac 0.01715, idd_ua 12.08 | schematic, 6fd989c |
| slow_bcs | comparator_t | no row | vos_mv 0.1, tdec_ns 3.905, tdl_ns 4.025, kick_mv 5.549, idd_ua 0.9413 | schematic, 6fd989c |
| slow_bcs | int1_sign | int1_sign_d0 met (0.479311 V); int1_sign_d1 met (-0.319702 V); int1_sign_dd met (-0.0008172 V); int1_sign_nn met (-0.0008243 V) | step_d0_v 0.4793, step_d1_v -0.3197, step_dd_v -0.0008172, step_nn_v -0.0008243, qrefp_dd_pc 4.358e-06 | schematic, 6fd989c |
| slow_bcs | ota1_start | ota1_start_hi met (62.1644 mV); ota1_start_lo met (15.819 mV); ota1_vicm_rst met (1.43259 V) | cm_err_hi_mv 62.16, cm_err_lo_mv 15.82, cmrst_hi_mv 60.81, cmrst_lo_mv 16.29, vicm_rst_v 1.433, settle_hi_clk 0, settle_lo_clk 6, cm_end_hi_mv 70.12, cm_end_lo_mv 44.93 | schematic, 6fd989c |
| slow_bcs | ota2_start | ota2_start_hi met (44.3989 mV); ota2_start_lo met (-13.6 mV) | cm_err_hi_mv 44.4, cm_err_lo_mv -13.6, cmrst_hi_mv 39.44, cmrst_lo_mv -19.36, vicm_rst_v 1.39, settle_hi_clk 0, settle_lo_clk 6, cm_end_hi_mv 49.72, cm_end_lo_mv 31.34 | schematic, 6fd989c |
| slow_bcs | stability | pm_ota1 met (90.1069 deg); pm_ota2 met (80.7816 deg); pm_cm1 met (96.6824 deg); pm_cm2 met (89.7923 deg) | pm1_deg 90.11, pm2_deg 80.78, pmcm1_deg 96.68, pmcm2_deg 89.79 | schematic, 6fd989c |
| slow_bcs | settle | settle met (5.36407e-05 %) | err_pct 5.364e-05, window_ns 238.2, latch_lead_ns 148.5 | schematic, 6fd989c |
| fast_wcs | bias_op | no row | idd_bias_ua 23.59, idd_ota1_ua 59.01, idd_ota2_ua 30.01, vcmi_v 1.433, vcmo_v 1.521, vcmc_v 1.792, ocm1_err_mv 81.9, ocm2_err_mv 50.7 | schematic, 6fd989c |
| fast_wcs | ota_ac | no row | a0_db 68.03, ugf_mhz 24.64, pm_deg 88.82, pmcm_deg 89.82, slew_vus 32.09, idd_ua 59 | schematic, 6fd989c |
| fast_wcs | lvlshift_t | no row | tpd_rise_ns 0.1446, tpd_fall_ns 0.7204, duty_err_ns 0.5758, swing_frac 1.021, idd_ua 0.8024 | schematic, 6fd989c |
| fast_wcs | clkgen_t | no row | nonoverlap12_ns 6.908, nonoverlap21_ns 7.04, p1e_lead_ns 4.929, pc_rise_ns 140.7, p2e_width_ns 238, cmr_gap1_ns 7.175, cmr_gap2_ns 7.197, cmr_off_frac 0.01478, idd_ua 22.83 | schematic, 6fd989c |
| fast_wcs | comparator_t | no row | vos_mv 0.1, tdec_ns 1.571, tdl_ns 1.584, kick_mv 7.333, idd_ua 1.227 | schematic, 6fd989c |
| fast_wcs | int1_sign | int1_sign_d0 met (0.47963 V); int1_sign_d1 met (-0.319831 V); int1_sign_dd met (-0.0006778 V); int1_sign_nn met (-0.0006822 V) | step_d0_v 0.4796, step_d1_v -0.3198, step_dd_v -0.0006778, step_nn_v -0.0006822, qrefp_dd_pc 6.682e-07 | schematic, 6fd989c |
| fast_wcs | ota1_start | ota1_start_hi met (82.5254 mV); ota1_start_lo met (27.1225 mV); ota1_vicm_rst met (1.76248 V) | cm_err_hi_mv 82.53, cm_err_lo_mv 27.12, cmrst_hi_mv 81.7, cmrst_lo_mv 29.05, vicm_rst_v 1.762, settle_hi_clk 2, settle_lo_clk 6, cm_end_hi_mv 99.15, cm_end_lo_mv 61.3 | schematic, 6fd989c |
| fast_wcs | ota2_start | ota2_start_hi met (56.3766 mV); ota2_start_lo met (-15.8378 mV) | cm_err_hi_mv 56.38, cm_err_lo_mv -15.84, cmrst_hi_mv 50.98, cmrst_lo_mv -21.64, vicm_rst_v 1.691, settle_hi_clk 0, settle_lo_clk 6, cm_end_hi_mv 64.92, cm_end_lo_mv 37.94 | schematic, 6fd989c |
| fast_wcs | stability | pm_ota1 met (86.8032 deg); pm_ota2 met (81.0543 deg); pm_cm1 met (94.137 deg); pm_cm2 met (89.0603 deg) | pm1_deg 86.8, pm2_deg 81.05, pmcm1_deg 94.14, pmcm2_deg 89.06 | schematic, 6fd989c |
| fast_wcs | settle | settle met (1.78699e-05 %) | err_pct 1.787e-05, window_ns 237.8, latch_lead_ns 121.4 | schematic, 6fd989c |
| ib_hi | bias_op | no row | idd_bias_ua 27.07, idd_ota1_ua 66.87, idd_ota2_ua 33.89, vcmi_v 1.316, vcmo_v 1.397, vcmc_v 1.645, ocm1_err_mv 70.12, ocm2_err_mv 45.22 | schematic, 6fd989c |
| ib_hi | ota_ac | no row | a0_db 65.84, ugf_mhz 24.05, pm_deg 88.51, pmcm_deg 89.6, slew_vus 38.93, idd_ua 66.86 | schematic, 6fd989c |
| ib_hi | lvlshift_t |  | **not run**: no bias input (a level shifter on the supplies) |  |
| ib_hi | clkgen_t |  | **not run**: no bias input (logic and level shifters) |  |
| ib_hi | comparator_t |  | **not run**: no bias input (dynamic StrongARM) |  |
| ib_hi | int1_sign | int1_sign_d0 met (0.479529 V); int1_sign_d1 met (-0.319786 V); int1_sign_dd met (-0.0007491 V); int1_sign_nn met (-0.0007542 V) | step_d0_v 0.4795, step_d1_v -0.3198, step_dd_v -0.0007491, step_nn_v -0.0007542, qrefp_dd_pc 8.387e-07 | schematic, 6fd989c |
| ib_hi | ota1_start | ota1_start_hi met (70.5921 mV); ota1_start_lo met (21.7664 mV); ota1_vicm_rst met (1.59204 V) | cm_err_hi_mv 70.59, cm_err_lo_mv 21.77, cmrst_hi_mv 69.63, cmrst_lo_mv 22.98, vicm_rst_v 1.592, settle_hi_clk 2, settle_lo_clk 6, cm_end_hi_mv 83.65, cm_end_lo_mv 53.26 | schematic, 6fd989c |
| ib_hi | ota2_start | ota2_start_hi met (49.0957 mV); ota2_start_lo met (-12.899 mV) | cm_err_hi_mv 49.1, cm_err_lo_mv -12.9, cmrst_hi_mv 44.01, cmrst_lo_mv -18.39, vicm_rst_v 1.535, settle_hi_clk 0, settle_lo_clk 6, cm_end_hi_mv 57.08, cm_end_lo_mv 35.3 | schematic, 6fd989c |
| ib_hi | stability | pm_ota1 met (88.4676 deg); pm_ota2 met (80.6706 deg); pm_cm1 met (95.6545 deg); pm_cm2 met (89.4543 deg) | pm1_deg 88.47, pm2_deg 80.67, pmcm1_deg 95.65, pmcm2_deg 89.45 | schematic, 6fd989c |
| ib_hi | settle | settle met (5.36183e-05 %) | err_pct 5.362e-05, window_ns 238.4, latch_lead_ns 135.8 | schematic, 6fd989c |
| ib_lo | bias_op | no row | idd_bias_ua 18.86, idd_ota1_ua 45.25, idd_ota2_ua 22.93, vcmi_v 1.316, vcmo_v 1.397, vcmc_v 1.645, ocm1_err_mv 70.09, ocm2_err_mv 43.65 | schematic, 6fd989c |
| ib_lo | ota_ac | no row | a0_db 64.93, ugf_mhz 18.67, pm_deg 88.18, pmcm_deg 89.49, slew_vus 26.6, idd_ua 45.25 | schematic, 6fd989c |
| ib_lo | lvlshift_t |  | **not run**: no bias input (a level shifter on the supplies) |  |
| ib_lo | clkgen_t |  | **not run**: no bias input (logic and level shifters) |  |
| ib_lo | comparator_t |  | **not run**: no bias input (dynamic StrongARM) |  |
| ib_lo | int1_sign | int1_sign_d0 met (0.479501 V); int1_sign_d1 met (-0.319781 V); int1_sign_dd met (-0.0007471 V); int1_sign_nn met (-0.0007559 V) | step_d0_v 0.4795, step_d1_v -0.3198, step_dd_v -0.0007471, step_nn_v -0.0007559, qrefp_dd_pc 7.798e-07 | schematic, 6fd989c |
| ib_lo | ota1_start | ota1_start_hi met (73.8234 mV); ota1_start_lo met (29.4901 mV); ota1_vicm_rst met (1.59999 V) | cm_err_hi_mv 73.82, cm_err_lo_mv 29.49, cmrst_hi_mv 72.53, cmrst_lo_mv 30.27, vicm_rst_v 1.6, settle_hi_clk 2, settle_lo_clk 6, cm_end_hi_mv 86.54, cm_end_lo_mv 59.14 | schematic, 6fd989c |
| ib_lo | ota2_start | ota2_start_hi met (51.7673 mV); ota2_start_lo met (-13.6622 mV) | cm_err_hi_mv 51.77, cm_err_lo_mv -13.66, cmrst_hi_mv 46.71, cmrst_lo_mv -19.23, vicm_rst_v 1.544, settle_hi_clk 0, settle_lo_clk 6, cm_end_hi_mv 58.47, cm_end_lo_mv 35.49 | schematic, 6fd989c |
| ib_lo | stability | pm_ota1 met (87.525 deg); pm_ota2 met (81.3663 deg); pm_cm1 met (94.5486 deg); pm_cm2 met (89.1937 deg) | pm1_deg 87.53, pm2_deg 81.37, pmcm1_deg 94.55, pmcm2_deg 89.19 | schematic, 6fd989c |
| ib_lo | settle | settle met (1.78742e-05 %) | err_pct 1.787e-05, window_ns 238.4, latch_lead_ns 135.8 | schematic, 6fd989c |
| tt | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (400.102 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 400.1, first10_equal 10, irefp_peak_ua 50.48, qrefp_max_pc 0.3391, x1_peak_v 0.7517, x2_peak_v 0.5696, dl_mismatch 0 | schematic, 6fd989c |
| cm_in_hi | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (400.193 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 400.2, first10_equal 10, irefp_peak_ua 50.27, qrefp_max_pc 0.3358, x1_peak_v 0.7548, x2_peak_v 0.5675, dl_mismatch 0 | schematic, 6fd989c |
| cm_in_lo | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (400.059 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 400.1, first10_equal 10, irefp_peak_ua 50.72, qrefp_max_pc 0.3484, x1_peak_v 0.7477, x2_peak_v 0.5717, dl_mismatch 0 | schematic, 6fd989c |
| cm_ref_hi | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (400.09 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 400.1, first10_equal 10, irefp_peak_ua 50.37, qrefp_max_pc 0.3403, x1_peak_v 0.749, x2_peak_v 0.5701, dl_mismatch 0 | schematic, 6fd989c |
| cm_ref_lo | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (400.112 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 400.1, first10_equal 10, irefp_peak_ua 50.56, qrefp_max_pc 0.3378, x1_peak_v 0.7543, x2_peak_v 0.5692, dl_mismatch 0 | schematic, 6fd989c |
| cm_shift_hi | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (400.046 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 400, first10_equal 10, irefp_peak_ua 50.55, qrefp_max_pc 0.361, x1_peak_v 0.7453, x2_peak_v 0.5722, dl_mismatch 0 | schematic, 6fd989c |
| cm_shift_lo | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (400.214 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 400.2, first10_equal 10, irefp_peak_ua 48.98, qrefp_max_pc 0.3345, x1_peak_v 0.7573, x2_peak_v 0.3937, dl_mismatch 0 | schematic, 6fd989c |
| cm_shift_hi_cold | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (359.209 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 359.2, first10_equal 10, irefp_peak_ua 47.04, qrefp_max_pc 0.3977, x1_peak_v 0.7401, x2_peak_v 0.5696, dl_mismatch 0 | schematic, 6fd989c |
| cm_shift_lo_cold | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (359.378 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 359.4, first10_equal 10, irefp_peak_ua 48.09, qrefp_max_pc 0.3691, x1_peak_v 0.7597, x2_peak_v 0.3914, dl_mismatch 0 | schematic, 6fd989c |

## Failures and misses

Every run ran, and no row was missed. agree (conv) has no figure in any of the nine conversions, so signoff
counts it as not met: the model it compares with is not built yet (signoff/pending, tempbridge:spec:agree).

One failure of the earlier run is mended here: **ota_ac at slow_bcs** stopped in its slew transient at the first
steps ("timestep too small" at 62.5 fs, node vbp1), from an operating point that had converged; the cell works there
(its AC figures were printed). The cause is the bench's common-mode path: lcm, a 1 GH inductor that holds cmsense at
its switched-capacitor steady state for op and ac, carries into the transient its operating-point current, the
junction leakage of the switches on cmsense (97 fA at ss, 3.0 V, 125 C; 1.3 fA at 27 C), and with 1 GH the first
steps of the transient fail. Copies of the deck (as signoff writes it at tt, with the MOS and passive model sections,
temperature and vdda set in turn, run by ngspice outside the project) stopped the same way in 11 of the 81
combinations of tt, ss and ff, 3.0, 3.3 and 3.6 V, -40, 27 and 125 C, and typical, bcs and wcs passives, every one
at 125 C (the locked slow corner, ss, 3.0 V, 125 C with typical passives, is not among them). Other settings of that
transient did not help at slow_bcs (itl4 = 100, trap integration, gmin 1e-15, abstol 1e-14, vntol 1e-7; rshunt 1e12
ran, with a 1 TOhm path from every node to ground that the circuit does not have). A smaller inductance for the
transient alone did, once small enough: at 125 C, 1 GH stopped in 11 of the 27, 300 MH in 11, 100 MH in 12, 10 MH in
2, 1 MH and 100 kH in none. benches/ota_ac.sp now runs the transient with lcm at 100 kH (`alter lcm 100k`) and sets
it back to 1 GH for op and ac: none of the 81 stops, and where the old deck ran (70 of 81) the AC figures are
unchanged and slew_vus moves by at most 9e-6 (relative). Over the 400 ns run 100 kH is as open at cmsense as 1 GH
(0.6 TOhm at 1 MHz against the node's 0.26 pF, 0.6 MOhm). At tt the mended deck prints every figure as main's does;
at each other corner of the table it prints what the old deck printed (fast_hot_low: t80 in the seventh digit).
Nothing in these runs points at the circuit.

## What the crossings move

- bias_op: the supply currents follow ib (OTA1 56.1 uA at tt, 66.9 at +20 % and 45.3 at -20 %: the budget's
  60 uA is for the typical ib) and the CM levels follow vdda alone (vcmo 1.397 V at 3.3 V; 1.282 to 1.284 V at
  3.0 V; 1.521 V at 3.6 V).
- ota_ac: loop crossover 17.2 MHz (fast_hot_low) to 24.6 MHz (fast_wcs), slew 26.6 V/us (ib_lo) to 38.9 (ib_hi),
  a0 61.9 dB (slow_bcs) to 68.0 (fast_wcs), phase margins 87.9 deg and more: against the architecture's budget for
  OTA1 in p2 (beta*GBW 9 MHz, slew 20 V/us, A0 60 dB, PM 65 deg) the least margin is a0's 1.9 dB at slow_bcs.
- lvlshift_t, clkgen_t, comparator_t: slowest at slow_bcs (shifter fall 1.94 ns, duty error 1.49 ns; decision
  3.9 ns against the budget's 20 ns at slow); non-overlap 6.65 to 7.30 ns in every case (budget 5 to 12 ns); the
  gated wake pulses 7.0 to 7.6 ns wide in both gaps, and below 1.8 % of vdda once cmrst is low; the strobe rises
  113 ns (slow_bcs) to 141 ns (fast_wcs) after clk.
- int1_sign: the steps stay within 0.7 mV of +0.48 and -0.32 V; with d = db no step is over 0.83 mV.
- ota1_start and ota2_start: the rows' CM error after the first p2 after reset stays within +15.8 to +82.5 mV for
  OTA1 (fast_wcs the highest) and -15.8 to +56.4 mV for OTA2, against +-100 mV; OTA1's input CM at the end of
  reset is 1.43 to 1.76 V (fast_wcs; the row ota1_vicm_rst's 1.9 V is set for cold, at 3.0 V). Not a row: ten clocks
  after reset OTA1's output CM sits 45 to 99 mV above vcmo (cm_end; 99.2 mV at fast_wcs), the CMFB's own offset
  (bias_op's ocm1_err_mv reads 62 to 82 mV), and the two copies end 25 to 38 mV apart; OTA2's 30 to 65 mV.
- stability and settle: margins 80.7 deg and more everywhere (pm2 80.7 to 81.5 deg the least); settling error
  1.8e-5 to 5.4e-5 % against 0.05 %, window 237.5 to 238.4 ns (budget 215 ns).
- conv: code 1292 (err_mv 0.4365, the quantisation of one 128-clock point) in every common-mode case, tt's code;
  power 400.0 to 400.2 uW at tt, 359.2 and 359.4 uW at cold. In cm_in_hi 14 of the 128 decisions differ from tt's
  (from clock 48 of half A and 24 of half B), in cm_shift_lo and cm_shift_lo_cold (the virtual ground lowered) 20
  (from clock 24 of each half), as a decision near y = 0 goes the other way and the loop takes another path to the
  same code (x2's peak reads 0.39 V there against 0.57 V elsewhere); the other five cases decide as tt does. The
  largest charge drawn from refp in one clock is 0.40 pC (cm_shift_hi_cold) against 0.34 pC at tt.

## What these runs do not show

- One conversion point resolves the input to the code's step (about 0.5 mV here); it shows no stall of the input
  pair at the common-mode extremes, but not the margin left. conv does not print OTA1's input common mode, so the
  pair's range at the shifted virtual ground (review R12) is not measured.
- The common-mode cases run at tt and, combined, at cold; not at slow or fast. The ibias cases run at tt alone, and
  conv not at all in them. No mismatch: each run is the nominal circuit. Nothing here is from an extracted layout.
- signoff/pending lists the bias divider's settling after power-up (divider_cm); a change of cells/bias.spice for
  it calls for these runs again. The figures here are those of the cells of 6fd989c.

## Reading signoff's output

`signoff sim` exits with 1 both when a row is missed (or has no figure) and when a run does not run, and its
one-line summary of a run cuts the figures short ("and N more") and prints a name printed more than once as a
range. tools/crossings.py tells a run that ran from one that did not by that line (figures, or signoff's error),
takes a non-zero exit as a result only where a row was not met, and reads every figure from the run's own log.
