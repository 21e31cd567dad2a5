# Crossings of the specification's ranges

The specification (section Sign-off check, last paragraph) asks that, before the corners count as closed, each
block's shortest bench run once, outside CI, at the crossings its ranges allow that the four locked corners (tt;
slow: ss, 3.0 V, 125 C; cold: ss, 3.0 V, -40 C; fast: ff, 3.6 V, -40 C) do not cover. Review R12 adds the
conversion at the extremes of the input and reference common modes. `make crossings` runs them all; this page
holds the figures of its last run, failures included.

Netlists: those signoff/tempbridge.toml names. ota and int1_sc are simulated from their extracted layouts
(capacitance only; the ota's fingers joined by layout/reduce.py), every other block from its schematic with its
estimated wire loads; the last column of the results names the cells signoff reports as schematic in each run.
The cells are those of commit 9edfff6, the last to change cells/ (the CM levels' buffers in the bias cell).
Run: `make crossings CROSSINGS_JOBS=8` at commit 77ff169, 69 runs, eight simulations at once and nothing else on
the machine: 69 minutes; each conversion 29 to 31 minutes, every other run a few minutes or less (signoff 1.6c,
ngspice 45). The run before, at 642c243 on the schematic cells of 6fd989c, also met every row (its figures are
in this page's history); the one before that failed to run ota_ac at slow_bcs (section Failures and misses).

## How it runs

- crossings/tempbridge-crossings.toml includes signoff/tempbridge.toml (its cells, benches and rows, and through
  it the locked limits) and adds the crossing corners as its own corners; signoff accepts the include
  (`signoff validate`: "The keys, types and limits are valid."). It lies outside signoff/, so CI does not run it.
- tools/crossings.py runs `signoff sim crossings/tempbridge-crossings.toml BENCH --corner CASE -j 1` (conv with
  `--at vin=0.32`) for each case and bench below, two at once unless `CROSSINGS_JOBS` (`-j`) gives more, up to one a
  core, the conversions first, and writes build/crossings/results.json and results.md: every figure each run printed
  (read from the run's own log), signoff's verdict on each row of that bench, and the commits. A row that a figure
  misses is a result; a run that does not run ends `make crossings` with exit 1 after the other runs, and is named.
  It refuses to start while cells/, benches/, crossings/, python/, rtl/, signoff/, tools/ or the Makefile have
  uncommitted changes, so that the record names what ran. tests/test_crossings.py (run first by the target, and by
  make test) checks its reading of signoff's output and of the logs, and the table below. `tools/crossings.py
  --table` writes the results table below from results.json and the runs' outputs (the main figures of each bench,
  to four digits).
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
- With no parameter given each deck prints what main's prints (shown when the parameters came in, on the
  schematic cells of ec581cc): `signoff sim signoff/tempbridge.toml BENCH --corner tt -j 1` on a copy of main's
  tree at b13bb5a (whose cells and benches are those of ec581cc) and on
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
| cm_shift_hi_slow | ss | 3.0 V | 1.08 V | 125 C | worst case | dcm_in = -150 mV, dcm_ref = +50 mV |
| cm_shift_lo_slow | ss | 3.0 V | 1.08 V | 125 C | worst case | dcm_in = +150 mV, dcm_ref = -50 mV |
| cm_shift_hi_fast | ff | 3.6 V | 1.32 V | -40 C | best case | dcm_in = -150 mV, dcm_ref = +50 mV |
| cm_shift_lo_fast | ff | 3.6 V | 1.32 V | -40 C | best case | dcm_in = +150 mV, dcm_ref = -50 mV |

Each p2 moves the Cs1 plates from the input CM to the reference CM, so OTA1's virtual ground moves by
dcm_ref - dcm_in: +200 mV in the cm_shift_hi cases and -200 mV in cm_shift_lo, the extremes the ranges allow; the
cold pair puts them where the input pair has the least headroom (the case of review R12), and the slow and fast
pairs run them at the two other locked corners.

Benches, one a block: bias_op (bias), ota_ac (ota), lvlshift_t, clkgen_t, comparator_t, int1_sign (int1),
ota1_start and ota2_start (each OTA's start-up in its integrator, two copies on their own bias cells), stability
(both OTAs' loops with their loads) and settle (integrator 1 on clkgen's phases); conv (the whole chip, one two-half
128-clock conversion at vin = +0.32 V) in the common-mode and ibias cases. lvlshift_t, clkgen_t and comparator_t
are not run in the ibias cases: their decks have no bias current, so a run there is the tt run again. conv prints
OTA1's input common mode ((vgp + vgn)/2) settled at the end of each phase of each clock, its lowest and highest
(vicm1_low_v, vicm1_high_v), so that the input pair's range is read at the shifted virtual ground.

## Results
Rows: signoff's verdict, with the figure it judged. Figures: the main ones each bench printed, to four digits
(every figure is in build/crossings/results.md). All from `make crossings CROSSINGS_JOBS=8` at 77ff169; the
table is `tools/crossings.py --table` of that run.

| case | bench | rows: signoff's verdict (figure) | figures printed (the main ones) | schematic cells (signoff's words; the rest extracted), cells of |
|---|---|---|---|---|
| tt | bias_op | no row | idd_bias_ua 31.51, idd_ota1_ua 56.31, idd_ota2_ua 28.53, vcmi_v 1.319, vcmo_v 1.397, vcmc_v 1.648, ocm1_err_mv 45.67, ocm2_err_mv 12.72 | bias; 9edfff6 |
| tt | ota_ac | no row | a0_db 65.11, ugf_mhz 21.33, pm_deg 88.89, pmcm_deg 90.03, slew_vus 31.99, idd_ua 56.3 | bias; 9edfff6 |
| tt | lvlshift_t | no row | tpd_rise_ns 0.24, tpd_fall_ns 1.119, duty_err_ns 0.8789, swing_frac 1.019, idd_ua 0.6956 | sg13g2_buf_2, lvlshift; 9edfff6 |
| tt | clkgen_t | no row | nonoverlap12_ns 6.653, nonoverlap21_ns 6.841, p1e_lead_ns 4.493, pc_rise_ns 125.7, p2e_width_ns 238.6, cmr_gap1_ns 7.009, cmr_gap2_ns 7.041, cmr_off_frac 0.01609, idd_ua 15.88 | sg13g2_buf_2, clkgen, comparator; 9edfff6 |
| tt | comparator_t | no row | vos_mv 0.1, tdec_ns 2.39, tdl_ns 2.449, kick_mv 6.488, idd_ua 1.063 | comparator, sg13g2_inv_1; 9edfff6 |
| tt | int1_sign | int1_sign_d0 met (0.477908 V); int1_sign_d1 met (-0.318038 V); int1_sign_dd met (-0.0004487 V); int1_sign_nn met (-0.0004496 V) | step_d0_v 0.4779, step_d1_v -0.318, step_dd_v -0.0004487, step_nn_v -0.0004496, qrefp_dd_pc 0.0002772 | bias; 9edfff6 |
| tt | ota1_start | ota1_start_hi met (50.9333 mV); ota1_start_lo met (22.8279 mV); ota1_vicm_rst met (1.45984 V) | cm_err_hi_mv 50.93, cm_err_lo_mv 22.83, cmrst_hi_mv 57.33, cmrst_lo_mv 17.36, vicm_rst_v 1.46, settle_hi_clk 1, settle_lo_clk 1, cm_end_hi_mv 36.14, cm_end_lo_mv 35.47 | bias; 9edfff6 |
| tt | ota2_start | ota2_start_hi met (14.8105 mV); ota2_start_lo met (-24.1558 mV) | cm_err_hi_mv 14.81, cm_err_lo_mv -24.16, cmrst_hi_mv 19.18, cmrst_lo_mv -36.28, vicm_rst_v 1.422, settle_hi_clk 1, settle_lo_clk 3, cm_end_hi_mv 4.363, cm_end_lo_mv 3.442 | bias, int2_sc; 9edfff6 |
| tt | stability | pm_ota1 met (84.8754 deg); pm_ota2 met (82.3568 deg); pm_cm1 met (91.2847 deg); pm_cm2 met (88.6175 deg) | pm1_deg 84.88, pm2_deg 82.36, pmcm1_deg 91.28, pmcm2_deg 88.62 | bias, int2_sc, summer; 9edfff6 |
| tt | settle | settle met (0.0026916 %) | err_pct 0.002692, window_ns 236.4, latch_lead_ns 137.3 | sg13g2_buf_2, bias, clkgen, summer, comparator and 1 more; 9edfff6 |
| fast_hot_low | bias_op | no row | idd_bias_ua 30.55, idd_ota1_ua 54.37, idd_ota2_ua 27.51, vcmi_v 1.198, vcmo_v 1.269, vcmc_v 1.498, ocm1_err_mv 35.89, ocm2_err_mv 8.727 | bias; 9edfff6 |
| fast_hot_low | ota_ac | no row | a0_db 64.28, ugf_mhz 17.07, pm_deg 88.7, pmcm_deg 89.91, slew_vus 29.68, idd_ua 54.37 | bias; 9edfff6 |
| fast_hot_low | lvlshift_t | no row | tpd_rise_ns 0.2859, tpd_fall_ns 1.516, duty_err_ns 1.23, swing_frac 1.018, idd_ua 0.7057 | sg13g2_buf_2, lvlshift; 9edfff6 |
| fast_hot_low | clkgen_t | no row | nonoverlap12_ns 7.096, nonoverlap21_ns 7.304, p1e_lead_ns 4.793, pc_rise_ns 131.2, p2e_width_ns 237.9, cmr_gap1_ns 7.545, cmr_gap2_ns 7.58, cmr_off_frac 0.01725, idd_ua 14.53 | sg13g2_buf_2, clkgen, comparator; 9edfff6 |
| fast_hot_low | comparator_t | no row | vos_mv 0.1, tdec_ns 3.25, tdl_ns 3.302, kick_mv 6.137, idd_ua 1.059 | comparator, sg13g2_inv_1; 9edfff6 |
| fast_hot_low | int1_sign | int1_sign_d0 met (0.477669 V); int1_sign_d1 met (-0.317997 V); int1_sign_dd met (-0.0005314 V); int1_sign_nn met (-0.0004666 V) | step_d0_v 0.4777, step_d1_v -0.318, step_dd_v -0.0005314, step_nn_v -0.0004666, qrefp_dd_pc 0.0002537 | bias; 9edfff6 |
| fast_hot_low | ota1_start | ota1_start_hi met (43.1426 mV); ota1_start_lo met (7.63602 mV); ota1_vicm_rst met (1.32363 V) | cm_err_hi_mv 43.14, cm_err_lo_mv 7.636, cmrst_hi_mv 48.81, cmrst_lo_mv 1.482, vicm_rst_v 1.324, settle_hi_clk 1, settle_lo_clk 2, cm_end_hi_mv 28.12, cm_end_lo_mv 27.14 | bias; 9edfff6 |
| fast_hot_low | ota2_start | ota2_start_hi met (13.1215 mV); ota2_start_lo met (-33.7654 mV) | cm_err_hi_mv 13.12, cm_err_lo_mv -33.77, cmrst_hi_mv 17.6, cmrst_lo_mv -45.03, vicm_rst_v 1.292, settle_hi_clk 1, settle_lo_clk 4, cm_end_hi_mv 1.533, cm_end_lo_mv 0.242 | bias, int2_sc; 9edfff6 |
| fast_hot_low | stability | pm_ota1 met (85.0186 deg); pm_ota2 met (82.9022 deg); pm_cm1 met (91.3894 deg); pm_cm2 met (88.8741 deg) | pm1_deg 85.02, pm2_deg 82.9, pmcm1_deg 91.39, pmcm2_deg 88.87 | bias, int2_sc, summer; 9edfff6 |
| fast_hot_low | settle | settle met (0.00134576 %) | err_pct 0.001346, window_ns 235.2, latch_lead_ns 132.6 | sg13g2_buf_2, bias, clkgen, summer, comparator and 1 more; 9edfff6 |
| slow_bcs | bias_op | no row | idd_bias_ua 30.56, idd_ota1_ua 53.86, idd_ota2_ua 27.2, vcmi_v 1.199, vcmo_v 1.269, vcmc_v 1.498, ocm1_err_mv 25.2, ocm2_err_mv -1.019 | bias; 9edfff6 |
| slow_bcs | ota_ac | no row | a0_db 61.56, ugf_mhz 17.65, pm_deg 88.48, pmcm_deg 89.81, slew_vus 32.64, idd_ua 53.85 | bias; 9edfff6 |
| slow_bcs | lvlshift_t | no row | tpd_rise_ns 0.4524, tpd_fall_ns 1.941, duty_err_ns 1.488, swing_frac 1.015, idd_ua 0.6192 | sg13g2_buf_2, lvlshift; 9edfff6 |
| slow_bcs | clkgen_t | no row | nonoverlap12_ns 6.762, nonoverlap21_ns 7.055, p1e_lead_ns 4.359, pc_rise_ns 113.1, p2e_width_ns 238.5, cmr_gap1_ns 7.346, cmr_gap2_ns 7.384, cmr_off_frac 0.01715, idd_ua 12.08 | sg13g2_buf_2, clkgen, comparator; 9edfff6 |
| slow_bcs | comparator_t | no row | vos_mv 0.1, tdec_ns 3.905, tdl_ns 4.025, kick_mv 5.549, idd_ua 0.9413 | comparator, sg13g2_inv_1; 9edfff6 |
| slow_bcs | int1_sign | int1_sign_d0 met (0.477165 V); int1_sign_d1 met (-0.317791 V); int1_sign_dd met (-0.0005102 V); int1_sign_nn met (-0.0004501 V) | step_d0_v 0.4772, step_d1_v -0.3178, step_dd_v -0.0005102, step_nn_v -0.0004501, qrefp_dd_pc 0.0002671 | bias; 9edfff6 |
| slow_bcs | ota1_start | ota1_start_hi met (35.3266 mV); ota1_start_lo met (5.4458 mV); ota1_vicm_rst met (1.31853 V) | cm_err_hi_mv 35.33, cm_err_lo_mv 5.446, cmrst_hi_mv 42.84, cmrst_lo_mv 2.279, vicm_rst_v 1.319, settle_hi_clk 2, settle_lo_clk 1, cm_end_hi_mv 16.95, cm_end_lo_mv 16.13 | bias; 9edfff6 |
| slow_bcs | ota2_start | ota2_start_hi met (5.95339 mV); ota2_start_lo met (-32.286 mV) | cm_err_hi_mv 5.953, cm_err_lo_mv -32.29, cmrst_hi_mv 11.86, cmrst_lo_mv -40.25, vicm_rst_v 1.287, settle_hi_clk 2, settle_lo_clk 3, cm_end_hi_mv -8.858, cm_end_lo_mv -9.901 | bias, int2_sc; 9edfff6 |
| slow_bcs | stability | pm_ota1 met (84.4606 deg); pm_ota2 met (82.3479 deg); pm_cm1 met (91.4206 deg); pm_cm2 met (89.009 deg) | pm1_deg 84.46, pm2_deg 82.35, pmcm1_deg 91.42, pmcm2_deg 89.01 | bias, int2_sc, summer; 9edfff6 |
| slow_bcs | settle | settle met (0.000574726 %) | err_pct 0.0005747, window_ns 235, latch_lead_ns 150.8 | sg13g2_buf_2, bias, clkgen, summer, comparator and 1 more; 9edfff6 |
| fast_wcs | bias_op | no row | idd_bias_ua 32.67, idd_ota1_ua 59.32, idd_ota2_ua 30.17, vcmi_v 1.439, vcmo_v 1.525, vcmc_v 1.798, ocm1_err_mv 65.93, ocm2_err_mv 25.41 | bias; 9edfff6 |
| fast_wcs | ota_ac | no row | a0_db 67.66, ugf_mhz 24.54, pm_deg 89.36, pmcm_deg 90.23, slew_vus 31.49, idd_ua 59.31 | bias; 9edfff6 |
| fast_wcs | lvlshift_t | no row | tpd_rise_ns 0.1446, tpd_fall_ns 0.7204, duty_err_ns 0.5758, swing_frac 1.021, idd_ua 0.8024 | sg13g2_buf_2, lvlshift; 9edfff6 |
| fast_wcs | clkgen_t | no row | nonoverlap12_ns 6.908, nonoverlap21_ns 7.04, p1e_lead_ns 4.929, pc_rise_ns 140.7, p2e_width_ns 238, cmr_gap1_ns 7.175, cmr_gap2_ns 7.197, cmr_off_frac 0.01478, idd_ua 22.83 | sg13g2_buf_2, clkgen, comparator; 9edfff6 |
| fast_wcs | comparator_t | no row | vos_mv 0.1, tdec_ns 1.571, tdl_ns 1.584, kick_mv 7.333, idd_ua 1.227 | comparator, sg13g2_inv_1; 9edfff6 |
| fast_wcs | int1_sign | int1_sign_d0 met (0.478747 V); int1_sign_d1 met (-0.318101 V); int1_sign_dd met (-0.0004395 V); int1_sign_nn met (-0.0004365 V) | step_d0_v 0.4787, step_d1_v -0.3181, step_dd_v -0.0004395, step_nn_v -0.0004365, qrefp_dd_pc 0.0002911 | bias; 9edfff6 |
| fast_wcs | ota1_start | ota1_start_hi met (67.0101 mV); ota1_start_lo met (15.5809 mV); ota1_vicm_rst met (1.60209 V) | cm_err_hi_mv 67.01, cm_err_lo_mv 15.58, cmrst_hi_mv 72.92, cmrst_lo_mv -1.553, vicm_rst_v 1.602, settle_hi_clk 1, settle_lo_clk 4, cm_end_hi_mv 54.44, cm_end_lo_mv 53.29 | bias; 9edfff6 |
| fast_wcs | ota2_start | ota2_start_hi met (23.3887 mV); ota2_start_lo met (-40.0828 mV) | cm_err_hi_mv 23.39, cm_err_lo_mv -40.08, cmrst_hi_mv 26.6, cmrst_lo_mv -64.96, vicm_rst_v 1.556, settle_hi_clk 0, settle_lo_clk 4, cm_end_hi_mv 16.23, cm_end_lo_mv 14.81 | bias, int2_sc; 9edfff6 |
| fast_wcs | stability | pm_ota1 met (85.3009 deg); pm_ota2 met (82.3153 deg); pm_cm1 met (91.1823 deg); pm_cm2 met (88.3267 deg) | pm1_deg 85.3, pm2_deg 82.32, pmcm1_deg 91.18, pmcm2_deg 88.33 | bias, int2_sc, summer; 9edfff6 |
| fast_wcs | settle | settle met (0.00222355 %) | err_pct 0.002224, window_ns 236.5, latch_lead_ns 122.4 | sg13g2_buf_2, bias, clkgen, summer, comparator and 1 more; 9edfff6 |
| ib_hi | bias_op | no row | idd_bias_ua 37.23, idd_ota1_ua 67.12, idd_ota2_ua 34.01, vcmi_v 1.318, vcmo_v 1.397, vcmc_v 1.648, ocm1_err_mv 45.3, ocm2_err_mv 13.43 | bias; 9edfff6 |
| ib_hi | ota_ac | no row | a0_db 65.49, ugf_mhz 23.89, pm_deg 89.07, pmcm_deg 90.07, slew_vus 37.94, idd_ua 67.11 | bias; 9edfff6 |
| ib_hi | lvlshift_t |  | **not run**: no bias input (a level shifter on the supplies) |  |
| ib_hi | clkgen_t |  | **not run**: no bias input (logic and level shifters) |  |
| ib_hi | comparator_t |  | **not run**: no bias input (dynamic StrongARM) |  |
| ib_hi | int1_sign | int1_sign_d0 met (0.477924 V); int1_sign_d1 met (-0.318054 V); int1_sign_dd met (-0.0004386 V); int1_sign_nn met (-0.0004474 V) | step_d0_v 0.4779, step_d1_v -0.3181, step_dd_v -0.0004386, step_nn_v -0.0004474, qrefp_dd_pc 0.000276 | bias; 9edfff6 |
| ib_hi | ota1_start | ota1_start_hi met (45.5715 mV); ota1_start_lo met (29.633 mV); ota1_vicm_rst met (1.45231 V) | cm_err_hi_mv 45.57, cm_err_lo_mv 29.63, cmrst_hi_mv 50.68, cmrst_lo_mv 27.29, vicm_rst_v 1.452, settle_hi_clk 1, settle_lo_clk 0, cm_end_hi_mv 34.47, cm_end_lo_mv 34.11 | bias; 9edfff6 |
| ib_hi | ota2_start | ota2_start_hi met (10.3076 mV); ota2_start_lo met (-11.1379 mV) | cm_err_hi_mv 10.31, cm_err_lo_mv -11.14, cmrst_hi_mv 13.25, cmrst_lo_mv -18.31, vicm_rst_v 1.415, settle_hi_clk 0, settle_lo_clk 1, cm_end_hi_mv 3.812, cm_end_lo_mv 3.343 | bias, int2_sc; 9edfff6 |
| ib_hi | stability | pm_ota1 met (84.7347 deg); pm_ota2 met (82.1066 deg); pm_cm1 met (91.3651 deg); pm_cm2 met (88.6886 deg) | pm1_deg 84.73, pm2_deg 82.11, pmcm1_deg 91.37, pmcm2_deg 88.69 | bias, int2_sc, summer; 9edfff6 |
| ib_hi | settle | settle met (0.00136353 %) | err_pct 0.001364, window_ns 236.4, latch_lead_ns 137.3 | sg13g2_buf_2, bias, clkgen, summer, comparator and 1 more; 9edfff6 |
| ib_lo | bias_op | no row | idd_bias_ua 25.76, idd_ota1_ua 45.41, idd_ota2_ua 23.01, vcmi_v 1.319, vcmo_v 1.397, vcmc_v 1.648, ocm1_err_mv 45.62, ocm2_err_mv 11.74 | bias; 9edfff6 |
| ib_lo | ota_ac | no row | a0_db 64.61, ugf_mhz 18.52, pm_deg 88.71, pmcm_deg 89.98, slew_vus 25.91, idd_ua 45.41 | bias; 9edfff6 |
| ib_lo | lvlshift_t |  | **not run**: no bias input (a level shifter on the supplies) |  |
| ib_lo | clkgen_t |  | **not run**: no bias input (logic and level shifters) |  |
| ib_lo | comparator_t |  | **not run**: no bias input (dynamic StrongARM) |  |
| ib_lo | int1_sign | int1_sign_d0 met (0.477929 V); int1_sign_d1 met (-0.318016 V); int1_sign_dd met (-0.0004767 V); int1_sign_nn met (-0.0004768 V) | step_d0_v 0.4779, step_d1_v -0.318, step_dd_v -0.0004767, step_nn_v -0.0004768, qrefp_dd_pc 0.0002747 | bias; 9edfff6 |
| ib_lo | ota1_start | ota1_start_hi met (62.169 mV); ota1_start_lo met (29.2385 mV); ota1_vicm_rst met (1.47652 V) | cm_err_hi_mv 62.17, cm_err_lo_mv 29.24, cmrst_hi_mv 71.14, cmrst_lo_mv 26.22, vicm_rst_v 1.477, settle_hi_clk 3, settle_lo_clk 0, cm_end_hi_mv 38.11, cm_end_lo_mv 37.22 | bias; 9edfff6 |
| ib_lo | ota2_start | ota2_start_hi met (24.2564 mV); ota2_start_lo met (-48.8798 mV) | cm_err_hi_mv 24.26, cm_err_lo_mv -48.88, cmrst_hi_mv 31.22, cmrst_lo_mv -67.2, vicm_rst_v 1.436, settle_hi_clk 2, settle_lo_clk 4, cm_end_hi_mv 5.007, cm_end_lo_mv 3.05 | bias, int2_sc; 9edfff6 |
| ib_lo | stability | pm_ota1 met (85.1044 deg); pm_ota2 met (82.6821 deg); pm_cm1 met (91.1957 deg); pm_cm2 met (88.5455 deg) | pm1_deg 85.1, pm2_deg 82.68, pmcm1_deg 91.2, pmcm2_deg 88.55 | bias, int2_sc, summer; 9edfff6 |
| ib_lo | settle | settle met (0.00206363 %) | err_pct 0.002064, window_ns 236.4, latch_lead_ns 137.3 | sg13g2_buf_2, bias, clkgen, summer, comparator and 1 more; 9edfff6 |
| tt | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (449.578 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 449.6, first10_equal 10, irefp_peak_ua 77.83, qrefp_max_pc 0.4726, x1_peak_v 0.6586, x2_peak_v 0.4928, dl_mismatch 0, vcm_wake_mv 5.985, vicm1_low_v 1.287, vicm1_high_v 1.439 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_in_hi | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (449.662 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 449.7, first10_equal 10, irefp_peak_ua 67.52, qrefp_max_pc 0.4204, x1_peak_v 0.658, x2_peak_v 0.5428, dl_mismatch 0, vcm_wake_mv 9.497, vicm1_low_v 1.184, vicm1_high_v 1.44 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_in_lo | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (449.636 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 449.6, first10_equal 7, irefp_peak_ua 88.53, qrefp_max_pc 0.5255, x1_peak_v 0.6219, x2_peak_v 0.4606, dl_mismatch 0, vcm_wake_mv 2.689, vicm1_low_v 1.387, vicm1_high_v 1.439 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_ref_hi | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (449.573 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 449.6, first10_equal 10, irefp_peak_ua 80.22, qrefp_max_pc 0.4903, x1_peak_v 0.6603, x2_peak_v 0.502, dl_mismatch 0, vcm_wake_mv 4.866, vicm1_low_v 1.321, vicm1_high_v 1.439 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_ref_lo | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (449.595 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 449.6, first10_equal 10, irefp_peak_ua 75.62, qrefp_max_pc 0.4554, x1_peak_v 0.663, x2_peak_v 0.4828, dl_mismatch 0, vcm_wake_mv 7.124, vicm1_low_v 1.253, vicm1_high_v 1.439 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_shift_hi | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (449.631 uW); agree not judged (no figure) | code 1292, err_mv 0.4365, power_uw 449.6, first10_equal 7, irefp_peak_ua 90.85, qrefp_max_pc 0.5506, x1_peak_v 0.592, x2_peak_v 0.4298, dl_mismatch 0, vcm_wake_mv 2.468, vicm1_low_v 1.387, vicm1_high_v 1.47 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_shift_lo | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (449.637 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 449.6, first10_equal 10, irefp_peak_ua 64.23, qrefp_max_pc 0.4027, x1_peak_v 0.6303, x2_peak_v 0.3822, dl_mismatch 0, vcm_wake_mv 10.74, vicm1_low_v 1.15, vicm1_high_v 1.44 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_shift_hi_cold | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (403.155 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 403.2, first10_equal 7, irefp_peak_ua 81.11, qrefp_max_pc 0.6103, x1_peak_v 0.5912, x2_peak_v 0.4363, dl_mismatch 0, vcm_wake_mv 2.499, vicm1_low_v 1.267, vicm1_high_v 1.352 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_shift_lo_cold | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (403.23 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 403.2, first10_equal 10, irefp_peak_ua 60.28, qrefp_max_pc 0.4362, x1_peak_v 0.64, x2_peak_v 0.5084, dl_mismatch 0, vcm_wake_mv 10.83, vicm1_low_v 1.036, vicm1_high_v 1.314 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_shift_hi_slow | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (383.681 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 383.7, first10_equal 7, irefp_peak_ua 68.34, qrefp_max_pc 0.6148, x1_peak_v 0.5917, x2_peak_v 0.443, dl_mismatch 0, vcm_wake_mv 5.415, vicm1_low_v 1.255, vicm1_high_v 1.352 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_shift_lo_slow | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (383.722 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 383.7, first10_equal 10, irefp_peak_ua 49.15, qrefp_max_pc 0.436, x1_peak_v 0.6402, x2_peak_v 0.5157, dl_mismatch 0, vcm_wake_mv 14.68, vicm1_low_v 1.034, vicm1_high_v 1.301 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_shift_hi_fast | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (529.054 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 529.1, first10_equal 7, irefp_peak_ua 111.9, qrefp_max_pc 0.5087, x1_peak_v 0.5928, x2_peak_v 0.4272, dl_mismatch 0, vcm_wake_mv 2.176, vicm1_low_v 1.518, vicm1_high_v 1.588 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| cm_shift_lo_fast | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (529.04 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 529, first10_equal 10, irefp_peak_ua 78.44, qrefp_max_pc 0.3692, x1_peak_v 0.6457, x2_peak_v 0.5142, dl_mismatch 0, vcm_wake_mv 8.12, vicm1_low_v 1.263, vicm1_high_v 1.585 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| ib_hi | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (522.222 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 522.2, first10_equal 10, irefp_peak_ua 77.74, qrefp_max_pc 0.4726, x1_peak_v 0.6514, x2_peak_v 0.4937, dl_mismatch 0, vcm_wake_mv 4.628, vicm1_low_v 1.288, vicm1_high_v 1.436 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |
| ib_lo | conv | conv_typ met (0.0595 mV); conv_all met (0.0595 mV); power met (376.403 uW); agree not judged (no figure) | code 1290, err_mv 0.0595, power_uw 376.4, first10_equal 10, irefp_peak_ua 77.95, qrefp_max_pc 0.4727, x1_peak_v 0.6671, x2_peak_v 0.4909, dl_mismatch 0, vcm_wake_mv 8.479, vicm1_low_v 1.286, vicm1_high_v 1.448 | int2_sc, summer, comparator, lvlshift, clkgen and 1 more; 9edfff6 |

## Failures and misses
Every run ran, and no row was missed. agree (conv) has no figure in any of the fifteen conversions, so signoff
counts it as not met: the model it compares with is not built yet (signoff/pending, tempbridge:spec:agree).

One failure of an earlier run (on the cells of 28cc462) was mended before the run at 642c243 and has not come back:
**ota_ac at slow_bcs** stopped in its slew transient at the first steps ("timestep too small" at 62.5 fs, node
vbp1), from an operating point that had converged; the cell works there (its AC figures were printed). The cause
is the bench's common-mode path: lcm, a 1 GH inductor that holds cmsense at its switched-capacitor steady state
for op and ac, carries into the transient its operating-point current, the junction leakage of the switches on
cmsense (97 fA at ss, 3.0 V, 125 C; 1.3 fA at 27 C), and with 1 GH the first steps of the transient fail. Copies of
the deck (as signoff writes it at tt, with the MOS and passive model sections, temperature and vdda set in turn,
run by ngspice outside the project) stopped the same way in 11 of the 81 combinations of tt, ss and ff, 3.0, 3.3
and 3.6 V, -40, 27 and 125 C, and typical, bcs and wcs passives, every one at 125 C. A smaller inductance for the
transient alone cured it: at 125 C, 1 GH stopped in 11 of the 27, 300 MH in 11, 100 MH in 12, 10 MH in 2, 1 MH and
100 kH in none. benches/ota_ac.sp runs the transient with lcm at 100 kH (`alter lcm 100k`) and sets it back to
1 GH for op and ac; over the 400 ns run 100 kH is as open at cmsense as 1 GH (0.6 TOhm at 1 MHz against the node's
0.26 pF, 0.6 MOhm). Nothing in these runs points at the circuit.

## What the crossings move
- bias_op: the supply currents follow ib (OTA1 56.3 uA at tt, 67.1 at +20 % and 45.4 at -20 %: the budget's
  60 uA is for the typical ib; the bias cell itself 31.5 uA at tt with the CM levels' buffers) and the CM levels
  follow vdda alone (vcmo 1.397 V at 3.3 V; 1.269 V at slow_bcs, 3.0 V; 1.525 V at fast_wcs, 3.6 V). The CMFB's
  own offset of OTA1's output CM (ocm1_err_mv) is 25 to 66 mV, OTA2's -1 to 25 mV.
- ota_ac (extracted ota): loop crossover 17.1 MHz (fast_hot_low) to 24.5 MHz (fast_wcs), slew 25.9 V/us (ib_lo) to
  37.9 (ib_hi), a0 61.6 dB (slow_bcs) to 67.7 (fast_wcs), phase margins 88.5 deg and more: against the
  architecture's budget for OTA1 in p2 (beta*GBW 9 MHz, slew 20 V/us, A0 60 dB, PM 65 deg) the least margin is
  a0's 1.6 dB at slow_bcs.
- lvlshift_t, clkgen_t, comparator_t (schematic; unchanged since the run at 642c243, every figure the same):
  slowest at slow_bcs (shifter fall 1.94 ns, duty error 1.49 ns; decision 3.9 ns against the budget's 20 ns at
  slow); non-overlap 6.65 to 7.30 ns in every case (budget 5 to 12 ns); the gated wake pulses 7.0 to 7.6 ns wide
  in both gaps, and below 1.8 % of vdda once cmrst is low; the strobe rises 113 ns (slow_bcs) to 141 ns
  (fast_wcs) after clk.
- int1_sign: the steps stay within 2.9 mV of +0.48 and -0.32 V (0.4772 to 0.4787 V, -0.3181 to -0.3178 V); with
  d = db no step is over 0.54 mV.
- ota1_start and ota2_start: the rows' CM error after the first p2 after reset stays within +5.4 to +67.0 mV for
  OTA1 (fast_wcs the highest) and -48.9 (ib_lo) to +24.3 mV for OTA2, against +-100 mV; OTA1's input CM at the
  end of reset is 1.32 to 1.60 V (fast_wcs; the row ota1_vicm_rst's 1.9 V is set for cold, at 3.0 V). Not a row:
  ten clocks after reset OTA1's output CM sits 16 to 54 mV above vcmo (cm_end), and the two copies end within
  1.2 mV of each other.
- stability and settle: margins 82.1 deg and more everywhere (pm2 82.1 to 82.9 deg the least); settling error
  0.0006 to 0.0027 % against 0.05 %, window 235.0 to 236.5 ns (budget 215 ns).
- conv: the code is the one nearest to +0.32 V (1290, err_mv 0.0595) in fourteen of the fifteen conversions and
  1292 (0.4365 mV) in cm_shift_hi, against 3 mV at tt and 4 mV at every corner. Power 449.6 uW at tt (376.4 at
  ib_lo, 522.2 at ib_hi; 383.7 slow, 403.2 cold and 529.1 fast with the CM shifts, as at those corners without).
  OTA1's input CM, settled at the end of each phase, stays within 1.034 V (cm_shift_lo_slow) to 1.588 V
  (cm_shift_hi_fast); at 3.0 V (cold and slow) within 1.034 to 1.352 V, inside the input pair's 0 to 1.9 V range
  at cold (ota1_vicm_rst's derivation in signoff/tempbridge.toml) by 0.55 V at the top. Its highest comes in
  reset A, where the CM loop holds the virtual grounds at vcmo; in the conversion it moves with the common modes
  (lowest 1.150 V in cm_shift_lo at tt against 1.287 V without a shift). The CM levels at the end of reset A are
  within 2.2 to 14.7 mV of their ratios (cm_shift_lo_slow; the row cm_wake, 20 mV, is at the locked corners).
  The largest charge drawn from refp in one clock is 0.61 pC (cm_shift_hi_slow) against 0.47 pC at tt, and the
  peak current 112 uA (cm_shift_hi_fast): far from the 0.4 mA through a whole p2 of both switches closed (R4).
  Half A's first ten decisions equal the ideal loop's in ten of fifteen cases; in cm_in_lo and the four
  cm_shift_hi cases they equal through clock 5 and differ from clock 6, where the ideal loop's y is -0.04 Vref
  (-4 mV at the comparator after the summer's 1 : 5 : 4 weights): a near tie that a common-mode shift of the
  summer and comparator moves; the loop then takes another path to the same code. first10's row (9 of 10) is
  judged at tt without a shift.

## What these runs do not show

- One conversion point resolves the input to the code's step (about 0.5 mV here); it shows no stall of the input
  pair at the common-mode extremes, and vicm1 shows the margin left to the pair's range.
- No mismatch: each run is the nominal circuit. The conversions run at vin = +0.32 V alone.
- The ibias cases run at tt alone.

## Reading signoff's output

`signoff sim` exits with 1 both when a row is missed (or has no figure) and when a run does not run, and its
one-line summary of a run cuts the figures short ("and N more") and prints a name printed more than once as a
range. tools/crossings.py tells a run that ran from one that did not by that line (figures, or signoff's error),
takes a non-zero exit as a result only where a row was not met, and reads every figure from the run's own log.
