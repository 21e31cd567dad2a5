# Crossings of the specification's ranges

The specification (section Sign-off check, last paragraph) asks that, before the corners count as closed, each
block's shortest bench run once, outside CI, at the crossings its ranges allow that the four locked corners (tt;
slow: ss, 3.0 V, 125 C; cold: ss, 3.0 V, -40 C; fast: ff, 3.6 V, -40 C) do not cover. Review R12 adds the
conversion at the extremes of the input and reference common modes. `make crossings` runs them all; this page
holds the figures of the runs named here, failures included.

All figures are from the schematic: every block as transistors from the kit, with its estimated wire loads (the
configuration names no layout). The cells are those of commit 28cc462, the last to change cells/ before these runs.
Runs: `make crossings` at commit 013dcdf (every case but the two cold common-mode ones; 1 h 57 min, two
simulations at once, beside other work on the machine), then `build/venv/bin/python3 tools/crossings.py --only
cm_shift_hi_cold,cm_shift_lo_cold` at commit 265acb6 (the same cells and benches; the configuration adds those two
corners). An earlier `make crossings` at commit 77838ee gave the same figures in all 60 runs that both made; its
reading of signoff's output was wrong (see the last section), so its record is not used.

## How it runs

- crossings/tempbridge-crossings.toml includes signoff/tempbridge.toml (its cells, benches and rows, and through
  it the locked limits) and adds the crossing corners as its own corners; signoff accepted the include
  (`signoff validate`: "The keys, types and limits are valid."). It lies outside signoff/, so CI does not run it.
- tools/crossings.py runs `signoff sim crossings/tempbridge-crossings.toml BENCH --corner CASE -j 1` (conv with
  `--at vin=0.32`) for each case and bench below, at most two at once, the conversions first, and writes
  build/crossings/results.json and results.md: every figure each run printed (read from the run's own log),
  signoff's verdict on each row of that bench, and the commits. A row that a figure misses is a result; a run that
  does not run ends `make crossings` with exit 1 after the other runs, and is named. It refuses to start while
  cells/, benches/, crossings/, python/, rtl/, signoff/, tools/ or the Makefile have uncommitted changes, so that
  the record names what ran. crossings/test_crossings.py (run first by the target) checks its reading of
  signoff's output and of the logs.
- The rows judged are each bench's rows in signoff/tempbridge.toml and the locked limits, at the crossing corner
  (`--corner` stands in for each row's own corners): int1_sign_d0, _d1, _dd and _nn; ota1_start_hi and _lo;
  ota2_start_hi and _lo; pm_ota1, pm_ota2, pm_cm1 and pm_cm2 (stability); settle; conv_typ, conv_all, power and
  agree (conv). bias_op, ota_ac, lvlshift_t, clkgen_t and comparator_t have no row: their figures are printed.
- Parameters the benches read, each with a default that leaves the runs at the locked corners as they were: `ib`,
  the bench's bias current (10 uA), in every deck run here that has a bias current source (bias_op, ota_ac,
  int1_sign, ota1_start, ota2_start, stability, settle) and in conv; `dcm_in` and `dcm_ref`, the shifts of the
  bridge's and the reference's common mode from vdda/2 (0 V), in conv. signoff writes a corner's parameters as
  `.param` lines both before and after a deck, and ngspice keeps the last definition, so signoff's value wins over
  the deck's own `.param ib=10u`; a command bench gets them as SIGNOFF_IB, SIGNOFF_DCM_IN and SIGNOFF_DCM_REF.
  conv scales the shifts with its supply ramp (each CM source is vdda times 0.5 + shift/vdd), so they hold from the
  end of the ramp on.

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
ota1_start and ota2_start (each OTA's start-up in its integrator), stability (both OTAs' loops with their loads)
and settle (integrator 1 on clkgen's phases); conv (the whole chip, one two-half 128-clock conversion at
vin = +0.32 V) in the common-mode cases. lvlshift_t, clkgen_t and comparator_t are not run in the ibias cases:
their decks have no bias current, so a run there is the tt run again.

## Results

| case | bench | rows: signoff's verdict (figure) | figures printed (the main ones) | netlist, cells |
|---|---|---|---|---|
| tt | bias_op | no row | idd_bias_ua 22.98, idd_ota1_ua 56.11, idd_ota2_ua 28.43, vcmi_v 1.316, vcmo_v 1.397, vcmc_v 1.645, ocm1_err_mv 70.21, ocm2_err_mv 44.57 | schematic, 28cc462 |
| tt | ota_ac | no row | a0_db 65.45, ugf_mhz 21.49, pm_deg 88.35, pmcm_deg 89.54, slew_vus 32.83, idd_ua 56.1 | schematic, 28cc462 |
| tt | lvlshift_t | no row | tpd_rise_ns 0.24, tpd_fall_ns 1.119, duty_err_ns 0.8789, swing_frac 1.019, idd_ua 0.6956 | schematic, 28cc462 |
| tt | clkgen_t | no row | nonoverlap12_ns 6.668, nonoverlap21_ns 6.854, p1e_lead_ns 4.472, pc_rise_ns 125.6, p2e_width_ns 238.6, idd_ua 15.8 | schematic, 28cc462 |
| tt | comparator_t | no row | vos_mv 0.1, tdec_ns 2.39, tdl_ns 2.449, kick_mv 6.488, idd_ua 1.063 | schematic, 28cc462 |
| tt | int1_sign | int1_sign_d0 met (0.479561 V); int1_sign_d1 met (-0.319797 V); int1_sign_dd met (-0.0007606 V); int1_sign_nn met (-0.0007551 V) | step_d0_v 0.4796, step_d1_v -0.3198, step_dd_v -0.0007606, step_nn_v -0.0007551 | schematic, 28cc462 |
| tt | ota1_start | ota1_start_hi met (-27.3251 mV); ota1_start_lo met (-27.3251 mV) | cm_err_hi_mv -27.33, cm_err_lo_mv -27.33, cmrst_hi_mv 900.5, cm_end_hi_mv 99.33 | schematic, 28cc462 |
| tt | ota2_start | ota2_start_hi met (16.9728 mV); ota2_start_lo met (16.9728 mV) | cm_err_hi_mv 16.97, cm_err_lo_mv 16.97, cmrst_hi_mv 1.543, cm_end_hi_mv 46.5 | schematic, 28cc462 |
| tt | stability | pm_ota1 met (91.3985 deg); pm_ota2 met (78.7144 deg); pm_cm1 met (95.244 deg); pm_cm2 met (89.3295 deg) | pm1_deg 91.4, pm2_deg 78.71, pmcm1_deg 95.24, pmcm2_deg 89.33 | schematic, 28cc462 |
| tt | settle | settle met (0.000142981 %) | err_pct 0.000143, window_ns 238.4, latch_lead_ns 135.8 | schematic, 28cc462 |
| fast_hot_low | bias_op | no row | idd_bias_ua 22.35, idd_ota1_ua 54.22, idd_ota2_ua 27.44, vcmi_v 1.209, vcmo_v 1.284, vcmc_v 1.508, ocm1_err_mv 63.61, ocm2_err_mv 42.49 | schematic, 28cc462 |
| fast_hot_low | ota_ac | no row | a0_db 64.6, ugf_mhz 17.18, pm_deg 88.15, pmcm_deg 89.43, slew_vus 30.48, idd_ua 54.22 | schematic, 28cc462 |
| fast_hot_low | lvlshift_t | no row | tpd_rise_ns 0.2859, tpd_fall_ns 1.516, duty_err_ns 1.23, swing_frac 1.018, idd_ua 0.7057 | schematic, 28cc462 |
| fast_hot_low | clkgen_t | no row | nonoverlap12_ns 7.121, nonoverlap21_ns 7.325, p1e_lead_ns 4.768, pc_rise_ns 131.1, p2e_width_ns 237.9, idd_ua 14.47 | schematic, 28cc462 |
| fast_hot_low | comparator_t | no row | vos_mv 0.1, tdec_ns 3.25, tdl_ns 3.302, kick_mv 6.137, idd_ua 1.059 | schematic, 28cc462 |
| fast_hot_low | int1_sign | int1_sign_d0 met (0.479516 V); int1_sign_d1 met (-0.319777 V); int1_sign_dd met (-0.0008201 V); int1_sign_nn met (-0.0008162 V) | step_d0_v 0.4795, step_d1_v -0.3198, step_dd_v -0.0008201, step_nn_v -0.0008162 | schematic, 28cc462 |
| fast_hot_low | ota1_start | ota1_start_hi met (-34.277 mV); ota1_start_lo met (-34.277 mV) | cm_err_hi_mv -34.28, cm_err_lo_mv -34.28, cmrst_hi_mv 711.1, cm_end_hi_mv 75.16 | schematic, 28cc462 |
| fast_hot_low | ota2_start | ota2_start_hi met (16.5845 mV); ota2_start_lo met (16.5845 mV) | cm_err_hi_mv 16.58, cm_err_lo_mv 16.58, cmrst_hi_mv -279.9, cm_end_hi_mv 35.25 | schematic, 28cc462 |
| fast_hot_low | stability | pm_ota1 met (91.3729 deg); pm_ota2 met (79.0743 deg); pm_cm1 met (95.6173 deg); pm_cm2 met (89.677 deg) | pm1_deg 91.37, pm2_deg 79.07, pmcm1_deg 95.62, pmcm2_deg 89.68 | schematic, 28cc462 |
| fast_hot_low | settle | settle met (0.000125116 %) | err_pct 0.0001251, window_ns 237.5, latch_lead_ns 130.9 | schematic, 28cc462 |
| slow_bcs | bias_op | no row | idd_bias_ua 22.45, idd_ota1_ua 53.74, idd_ota2_ua 27.15, vcmi_v 1.208, vcmo_v 1.282, vcmc_v 1.507, ocm1_err_mv 62.44, ocm2_err_mv 42.3 | schematic, 28cc462 |
| slow_bcs | ota_ac |  | **failed**: ngspice: doAnalyses: TRAN:  Timestep too small; time = 6.25e-14, timestep = 6.25e-22: trouble with node "vbp1", tran simulation(s) aborted | schematic, 28cc462 |
| slow_bcs | lvlshift_t | no row | tpd_rise_ns 0.4524, tpd_fall_ns 1.941, duty_err_ns 1.488, swing_frac 1.015, idd_ua 0.6192 | schematic, 28cc462 |
| slow_bcs | clkgen_t | no row | nonoverlap12_ns 6.787, nonoverlap21_ns 7.079, p1e_lead_ns 4.33, pc_rise_ns 113.1, p2e_width_ns 238.5, idd_ua 12.02 | schematic, 28cc462 |
| slow_bcs | comparator_t | no row | vos_mv 0.1, tdec_ns 3.905, tdl_ns 4.025, kick_mv 5.549, idd_ua 0.9413 | schematic, 28cc462 |
| slow_bcs | int1_sign | int1_sign_d0 met (0.479366 V); int1_sign_d1 met (-0.319716 V); int1_sign_dd met (-0.0008267 V); int1_sign_nn met (-0.000824 V) | step_d0_v 0.4794, step_d1_v -0.3197, step_dd_v -0.0008267, step_nn_v -0.000824 | schematic, 28cc462 |
| slow_bcs | ota1_start | ota1_start_hi met (-20.6504 mV); ota1_start_lo met (-20.6504 mV) | cm_err_hi_mv -20.65, cm_err_lo_mv -20.65, cmrst_hi_mv 757.7, cm_end_hi_mv 84.31 | schematic, 28cc462 |
| slow_bcs | ota2_start | ota2_start_hi met (15.905 mV); ota2_start_lo met (15.9051 mV) | cm_err_hi_mv 15.9, cm_err_lo_mv 15.91, cmrst_hi_mv -110.2, cm_end_hi_mv 37.32 | schematic, 28cc462 |
| slow_bcs | stability | pm_ota1 met (93.6853 deg); pm_ota2 met (78.9277 deg); pm_cm1 met (96.8207 deg); pm_cm2 met (89.7923 deg) | pm1_deg 93.69, pm2_deg 78.93, pmcm1_deg 96.82, pmcm2_deg 89.79 | schematic, 28cc462 |
| slow_bcs | settle | settle met (0.000160911 %) | err_pct 0.0001609, window_ns 238.2, latch_lead_ns 148.5 | schematic, 28cc462 |
| fast_wcs | bias_op | no row | idd_bias_ua 23.59, idd_ota1_ua 59.01, idd_ota2_ua 30.01, vcmi_v 1.433, vcmo_v 1.521, vcmc_v 1.792, ocm1_err_mv 81.9, ocm2_err_mv 50.7 | schematic, 28cc462 |
| fast_wcs | ota_ac | no row | a0_db 68.03, ugf_mhz 24.64, pm_deg 88.82, pmcm_deg 89.82, slew_vus 32.09, idd_ua 59 | schematic, 28cc462 |
| fast_wcs | lvlshift_t | no row | tpd_rise_ns 0.1446, tpd_fall_ns 0.7204, duty_err_ns 0.5758, swing_frac 1.021, idd_ua 0.8024 | schematic, 28cc462 |
| fast_wcs | clkgen_t | no row | nonoverlap12_ns 6.923, nonoverlap21_ns 7.052, p1e_lead_ns 4.912, pc_rise_ns 140.7, p2e_width_ns 238, idd_ua 22.74 | schematic, 28cc462 |
| fast_wcs | comparator_t | no row | vos_mv 0.1, tdec_ns 1.571, tdl_ns 1.584, kick_mv 7.333, idd_ua 1.227 | schematic, 28cc462 |
| fast_wcs | int1_sign | int1_sign_d0 met (0.479657 V); int1_sign_d1 met (-0.319839 V); int1_sign_dd met (-0.0006868 V); int1_sign_nn met (-0.0006853 V) | step_d0_v 0.4797, step_d1_v -0.3198, step_dd_v -0.0006868, step_nn_v -0.0006853 | schematic, 28cc462 |
| fast_wcs | ota1_start | ota1_start_hi met (-36.9548 mV); ota1_start_lo met (-36.9548 mV) | cm_err_hi_mv -36.95, cm_err_lo_mv -36.95, cmrst_hi_mv 1066, cm_end_hi_mv 112 | schematic, 28cc462 |
| fast_wcs | ota2_start | ota2_start_hi met (16.5369 mV); ota2_start_lo met (16.5369 mV) | cm_err_hi_mv 16.54, cm_err_lo_mv 16.54, cmrst_hi_mv 64.16, cm_end_hi_mv 53.08 | schematic, 28cc462 |
| fast_wcs | stability | pm_ota1 met (89.3673 deg); pm_ota2 met (78.3283 deg); pm_cm1 met (94.1371 deg); pm_cm2 met (89.0603 deg) | pm1_deg 89.37, pm2_deg 78.33, pmcm1_deg 94.14, pmcm2_deg 89.06 | schematic, 28cc462 |
| fast_wcs | settle | settle met (7.14784e-05 %) | err_pct 7.148e-05, window_ns 237.8, latch_lead_ns 121.4 | schematic, 28cc462 |
| ib_hi | bias_op | no row | idd_bias_ua 27.07, idd_ota1_ua 66.87, idd_ota2_ua 33.89, vcmi_v 1.316, vcmo_v 1.397, vcmc_v 1.645, ocm1_err_mv 70.12, ocm2_err_mv 45.22 | schematic, 28cc462 |
| ib_hi | ota_ac | no row | a0_db 65.84, ugf_mhz 24.05, pm_deg 88.51, pmcm_deg 89.6, slew_vus 38.93, idd_ua 66.86 | schematic, 28cc462 |
| ib_hi | lvlshift_t |  | **not run**: no bias input (a level shifter on the supplies) |  |
| ib_hi | clkgen_t |  | **not run**: no bias input (logic and level shifters) |  |
| ib_hi | comparator_t |  | **not run**: no bias input (dynamic StrongARM) |  |
| ib_hi | int1_sign | int1_sign_d0 met (0.479567 V); int1_sign_d1 met (-0.319804 V); int1_sign_dd met (-0.0007597 V); int1_sign_nn met (-0.0007555 V) | step_d0_v 0.4796, step_d1_v -0.3198, step_dd_v -0.0007597, step_nn_v -0.0007555 | schematic, 28cc462 |
| ib_hi | ota1_start | ota1_start_hi met (-26.6481 mV); ota1_start_lo met (-26.6481 mV) | cm_err_hi_mv -26.65, cm_err_lo_mv -26.65, cmrst_hi_mv 877.5, cm_end_hi_mv 97.6 | schematic, 28cc462 |
| ib_hi | ota2_start | ota2_start_hi met (16.8579 mV); ota2_start_lo met (16.8579 mV) | cm_err_hi_mv 16.86, cm_err_lo_mv 16.86, cmrst_hi_mv 18.53, cm_end_hi_mv 47.05 | schematic, 28cc462 |
| ib_hi | stability | pm_ota1 met (92.0062 deg); pm_ota2 met (78.6151 deg); pm_cm1 met (95.7927 deg); pm_cm2 met (89.4543 deg) | pm1_deg 92.01, pm2_deg 78.62, pmcm1_deg 95.79, pmcm2_deg 89.45 | schematic, 28cc462 |
| ib_hi | settle | settle met (8.93611e-05 %) | err_pct 8.936e-05, window_ns 238.4, latch_lead_ns 135.8 | schematic, 28cc462 |
| ib_lo | bias_op | no row | idd_bias_ua 18.86, idd_ota1_ua 45.25, idd_ota2_ua 22.93, vcmi_v 1.316, vcmo_v 1.397, vcmc_v 1.645, ocm1_err_mv 70.09, ocm2_err_mv 43.65 | schematic, 28cc462 |
| ib_lo | ota_ac | no row | a0_db 64.93, ugf_mhz 18.67, pm_deg 88.18, pmcm_deg 89.49, slew_vus 26.6, idd_ua 45.25 | schematic, 28cc462 |
| ib_lo | lvlshift_t |  | **not run**: no bias input (a level shifter on the supplies) |  |
| ib_lo | clkgen_t |  | **not run**: no bias input (logic and level shifters) |  |
| ib_lo | comparator_t |  | **not run**: no bias input (dynamic StrongARM) |  |
| ib_lo | int1_sign | int1_sign_d0 met (0.479553 V); int1_sign_d1 met (-0.319788 V); int1_sign_dd met (-0.000765 V); int1_sign_nn met (-0.0007549 V) | step_d0_v 0.4796, step_d1_v -0.3198, step_dd_v -0.000765, step_nn_v -0.0007549 | schematic, 28cc462 |
| ib_lo | ota1_start | ota1_start_hi met (-28.205 mV); ota1_start_lo met (-28.205 mV) | cm_err_hi_mv -28.2, cm_err_lo_mv -28.2, cmrst_hi_mv 925.4, cm_end_hi_mv 100.8 | schematic, 28cc462 |
| ib_lo | ota2_start | ota2_start_hi met (17.0351 mV); ota2_start_lo met (17.0351 mV) | cm_err_hi_mv 17.04, cm_err_lo_mv 17.04, cmrst_hi_mv -20.89, cm_end_hi_mv 45.72 | schematic, 28cc462 |
| ib_lo | stability | pm_ota1 met (90.3091 deg); pm_ota2 met (78.9432 deg); pm_cm1 met (94.5486 deg); pm_cm2 met (89.1937 deg) | pm1_deg 90.31, pm2_deg 78.94, pmcm1_deg 94.55, pmcm2_deg 89.19 | schematic, 28cc462 |
| ib_lo | settle | settle met (0.000214479 %) | err_pct 0.0002145, window_ns 238.4, latch_lead_ns 135.8 | schematic, 28cc462 |
| tt | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (399.504 uW); agree: no figure | code 1292, err_mv 0.4365, power_uw 399.5, first10_equal 10, irefp_peak_ua 50.55, x1_peak_v 0.7491, x2_peak_v 0.5702, dl_mismatch 0 | schematic, 28cc462 |
| cm_in_hi | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (399.609 uW); agree: no figure | code 1292, err_mv 0.4365, power_uw 399.6, first10_equal 10, irefp_peak_ua 50.35, x1_peak_v 0.7531, x2_peak_v 0.5682, dl_mismatch 0 | schematic, 28cc462 |
| cm_in_lo | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (399.433 uW); agree: no figure | code 1292, err_mv 0.4365, power_uw 399.4, first10_equal 10, irefp_peak_ua 50.78, x1_peak_v 0.7457, x2_peak_v 0.5721, dl_mismatch 0 | schematic, 28cc462 |
| cm_ref_hi | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (399.485 uW); agree: no figure | code 1292, err_mv 0.4365, power_uw 399.5, first10_equal 10, irefp_peak_ua 50.49, x1_peak_v 0.7459, x2_peak_v 0.5707, dl_mismatch 0 | schematic, 28cc462 |
| cm_ref_lo | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (399.524 uW); agree: no figure | code 1292, err_mv 0.4365, power_uw 399.5, first10_equal 10, irefp_peak_ua 50.77, x1_peak_v 0.7521, x2_peak_v 0.5696, dl_mismatch 0 | schematic, 28cc462 |
| cm_shift_hi | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (399.411 uW); agree: no figure | code 1292, err_mv 0.4365, power_uw 399.4, first10_equal 10, irefp_peak_ua 50.77, x1_peak_v 0.7439, x2_peak_v 0.5725, dl_mismatch 0 | schematic, 28cc462 |
| cm_shift_lo | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (399.641 uW); agree: no figure | code 1292, err_mv 0.4365, power_uw 399.6, first10_equal 10, irefp_peak_ua 50.5, x1_peak_v 0.7554, x2_peak_v 0.5677, dl_mismatch 0 | schematic, 28cc462 |
| cm_shift_hi_cold | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (358.421 uW); agree: no figure | code 1292, err_mv 0.4365, power_uw 358.4, first10_equal 10, irefp_peak_ua 46.91, x1_peak_v 0.7345, x2_peak_v 0.5708, dl_mismatch 0 | schematic, 28cc462 |
| cm_shift_lo_cold | conv | conv_typ met (0.4365 mV); conv_all met (0.4365 mV); power met (358.674 uW); agree: no figure | code 1292, err_mv 0.4365, power_uw 358.7, first10_equal 10, irefp_peak_ua 48.15, x1_peak_v 0.7579, x2_peak_v 0.3914, dl_mismatch 0 | schematic, 28cc462 |

Every figure each run printed is in build/crossings/results.md, made by `make crossings`.

## Failures and misses

No row was missed. agree (conv) has no figure in any run: the model it compares with is not built yet
(signoff/pending, tempbridge:spec:agree). One run did not run:

- **slow_bcs, ota_ac**: the slew transient stopped at its first step ("timestep too small" at 6.25e-14 s, node vbp1)
  from an operating point that had converged (vbp1 2.164 V, as bias_op prints at slow_bcs). Copies of the deck tried at
  that corner, outside the project: the two slew sources' dc values set to their pulses' first values (no step at t = 0)
  stopped the same way; chgtol 1e-17 with reltol 1e-3 stopped the same way; a 0.05 ns step limit ran (a0_db 61.87,
  ugf_mhz 17.85, pm_deg 87.90, pmcm_deg 89.29, slew_vus 33.75, idd_ua 53.74: the OTA itself works at slow_bcs) but the
  same copy stopped at tt instead (2.5e-14 s, node vbn1). The cause is the bench's start of a transient from a computed
  operating point, which the kit's MOS model (no voltage limiting) loses at one step size or another; nothing in these
  runs points at the circuit. The change would be in benches/ota_ac.sp: run the slew transient from a supply and bias
  ramp (the trivial operating point at t = 0), as clkgen_t, comparator_t, settle and conv do, and take the AC operating
  point from its own op. Not done here.

## What the crossings move

- bias_op: the supply currents follow ib (OTA1 56.1 uA at tt, 66.9 at +20 %, 45.3 at -20 %) and the CM levels
  follow vdda alone (vcmo 1.397 V at 3.3 V; 1.282 to 1.284 V at 3.0 V; 1.521 V at 3.6 V).
- ota_ac: loop crossover 17.2 MHz (fast_hot_low) to 24.6 MHz (fast_wcs), slew 26.6 V/us at ib_lo to 38.9 at
  ib_hi, a0 64.6 to 68.0 dB (61.9 at slow_bcs in the copy above), phase margins 88 deg and more.
- lvlshift_t, clkgen_t, comparator_t: slowest at slow_bcs (shifter fall 1.94 ns, duty error 1.49 ns; decision
  3.9 ns against the plan's 20 ns at slow); non-overlap 6.7 to 7.3 ns in every case; the strobe rises 113 ns
  (slow_bcs) to 141 ns (fast_wcs) after clk.
- int1_sign: the steps stay within 0.7 mV of +0.48 and -0.32 V; with d = db no step is over 0.83 mV.
- ota1_start and ota2_start: the rows' CM error after the first p2 stays within -37.0 to +17.0 mV, against +-100 mV. The
  OTA1 output CM during reset is 0.71 to 1.07 V above vcmo (review R15, on signoff/pending as reset_cm), highest at
  fast_wcs; OTA2's is 280 mV below vcmo at fast_hot_low (+2 mV at tt). Not a row, but seen in every case, tt included:
  OTA1's CM error at the end of p2 ten clocks after reset (cm_end_hi_mv, 75 to 112 mV; 99 mV at tt) is larger than after
  the first p2, and it is not within 10 mV in those ten clocks (settle_hi_clk = 10).
- stability and settle: margins 78 deg and more everywhere (pm2 78.3 to 79.1 deg the least); settling error 7e-5
  to 2.1e-4 % against 0.05 %, window 237.5 to 238.4 ns.
- conv: code 1292 (err_mv 0.4365, the quantisation of one 128-clock point) in every common-mode case, tt's code;
  power 399.4 to 399.6 uW at tt, 358.4 and 358.7 uW at cold. In cm_in_hi, cm_shift_lo and cm_shift_lo_cold (the
  virtual ground lowered) 10, 14 and 20 of the 128 decisions differ from tt's from some clock on, as a decision
  near y = 0 goes the other way and the loop takes another path to the same code (x2's peak reads 0.39 V in
  cm_shift_lo_cold against 0.57 V elsewhere).

## What these runs do not show

- One conversion point resolves the input to the code's step (about 0.5 mV here); it shows no stall of the input
  pair at the common-mode extremes, but not the margin left. conv does not print OTA1's input common mode, so the
  pair's range at the shifted virtual ground (review R12) is not measured.
- The common-mode cases run at tt and, combined, at cold; not at the other corners. The ibias cases run at tt
  alone, and conv not at all in them. No mismatch: each run is the nominal circuit.

## Reading signoff's output

`signoff sim` exits with 1 both when a row is missed (or has no figure) and when a run does not run, and its
one-line summary of a run cuts the figures short ("and N more") and prints a name printed more than once as a
range. tools/crossings.py tells a run that ran from one that did not by that line (figures, or signoff's error),
takes a non-zero exit as a result only where a row was not met, and reads every figure from the run's own log.
The first reading took the summary's cut line (clkgen_t) and its ranges (ota1_start, ota2_start) for garbled
figures, and so counted those runs as failed in the record of commit 77838ee.
