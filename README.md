# tempbridge

An incremental second-order delta-sigma ADC for the bridge-sensor interface of a measurement chip on IHP SG13G2:
±400 mV differential input, 13 bits, about 2 kS/s (512 clocks a half at 2 MHz), offset below 100 µV untrimmed.
Each conversion runs two halves; the second inverts the input polarity ahead of the loop and complements the
decisions, so offsets after the cross-over cancel in the sum. The loop is the reset-per-conversion CIFF modulator of
Márkus, Silva and Temes ("Theory and Applications of Incremental Delta-Sigma Converters", section III), on sg13_hv
devices at 3.0 to 3.6 V with 1.2 V logic. The plan of record is the architecture page of the specification; what
departs from it is in docs/design-notes.md.

## Block diagram

    clk 2 MHz (1.2 V) ─► CLKGEN: two level shifters ─► SR latch ─► non-overlap, early phases, pc strobe (3.3 V)
    SEQUENCER (rtl/sequencer.sv, 1.2 V) ─ rst, pol ─► level shifters ─► rsth, polh
            ▲ dl (1.2 V)
    inp, inn ─► INT1_SC: cross-over ─ up,un ─ TGs, Cs1 0.5 pF, Ci1 1.25 pF ◄─► OTA ─ x1 ─► INT2_SC (Cs2 0.25, Ci2 0.4 pF) ◄─► OTA ─ x2
    refp, refn ─┘  ▲ p2·d·!db, p2·db·!d        up,un,x1,x2 ─► SUMMER (1 : 5 : 4) ─► STRONGARM + SR latch ─► d, db; down-shift ─► dl
    ibias 10 uA ─► BIAS: mirrors, cascode biases, rppd dividers for vcmi, vcmo, vcmc

Coefficients c1 = 0.4, c2 = 0.625, a1 = 5, a2 = 4 come from the coefficient scaling of the paper's section III
(`make scaling`); decimation is the CoI filter code = 2S - M(M-1) (python/tempbridge/refloop.py).

## Results

The last whole sign-off run is that of commit 2cf9ddf (`bash .ci/run` on a clean clone with an empty HOME, on this
project's 8-core machine, beside two other simulations): 85 minutes (5093 s). Its configurations signoff/ota.toml and
signoff/int1_sc.toml ended SIGNOFF PASS; signoff/tempbridge.toml ended SIGNOFF FAIL on two items that were not on
signoff/pending: 3 of the offset bench's 64 mismatch samples stopped with 'timestep too small' (tt sample 9, slow
sample 4, fast sample 5, each 1 ns after a phase edge), and ota1_start_hi read 100.43 mV at fast against 100. Both
came with a change made just before it, the ota's finger counts set to the drawing's (ng 2 on the sinks, 6 on the
PMOS sources), which moves every mismatch draw and the CMFB's offset; that change is taken back (docs/design-notes.md,
section Reset), and with the ota as before `signoff sim ... ota1_start --corner fast` reads 98.93 mV and the offset
bench's 64 samples (`signoff sim -j 8 ... offset`, all corners) ran but one: slow sample 4 stopped the
same way, so the row offset is on signoff/pending; the other 63 read the cancelled offset within -0.75 to +0.73 uV
(sigma 0.28 to 0.36 uV a corner) and the uncancelled within -4.2 to +5.8 mV. The previous whole run, of commit 28cc462, passed CI in 113 minutes (6776 s),
SIGNOFF OPEN. Only SIGNOFF PASS is signed off.

Figures of the whole run of 2cf9ddf, all on the schematic (ota and int1_sc are drawn, and the main configuration still
simulates them as schematics: signoff/pending, extracted_frontend). Corners: tt, slow (ss, 3.0 V, 125 C), cold (ss,
3.0 V, -40 C), fast (ff, 3.6 V, -40 C).

| row (limit) | worst figure | where | source |
|---|---|---|---|
| conv_typ (3 mV at tt), conv_all (4 mV) | 0.4365 mV at ±0.32 V, 0.0000 mV at 0 V (code ±1292 and 0) | every corner | schematic |
| power (600 uW at tt) | 401.1 uW (342.5 slow, 360.4 cold, 472.2 fast) | tt | schematic |
| first10 (own, R2: at least 9 of 10 at +0.32 V) | 10 | tt | schematic |
| pm_ota1 / pm_ota2 (55 deg) | 85.2 / 80.0 deg | fast | schematic |
| pm_cm1 / pm_cm2 (55 deg) | 93.4 / 88.7 deg | fast | schematic |
| settle (0.05 %, slow and cold) | 0.00020 % | slow | schematic |
| noise, stretch (30 uVrms, an estimate from .noise) | 10.45 uVrms (7.57 at best) | slow | schematic |
| offset, offset_stretch, offset_uncancelled | not measured in that run (three samples stopped, above) | | |
| int1_sign_d0 / _d1 (own, R3: +0.48 / -0.32 V) | +0.4793 / -0.3197 V | slow | schematic |
| int1_sign_dd / _nn (own, R4: ±10 mV) | -0.82 / -0.83 mV | fast | schematic |
| ota1_start_hi / _lo (own, R10: ±100 mV) | 100.43 (missed) / 30.5 mV | fast | schematic |
| ota2_start_hi / _lo (own, R10) | 68.6 / -15.3 mV | fast / slow | schematic |
| ota1_vicm_rst (own, R15: 0 to 1.9 V at cold) | 1.463 V | cold | schematic |
| ota_ugf (signoff/ota.toml, 9 MHz) | 15.9 MHz | slow | extracted layout |
| c1p / c1n (signoff/int1_sc.toml, 0.39 to 0.41) | 0.398 / 0.398 | every corner | extracted layout |
| inl, agree, logic_bench, logic_reset, flow rows | not built yet | | |

Conversion points of that run: first10_equal 10 at ±0.32 V at every corner; at 0 V 0 at tt, slow and cold and 10
at fast (the first decision is a tie, y = 0, which the ideal loop takes as d = 1 and the transistors as its
complement, while the code is exact); dl_mismatch 0 everywhere; irefp_peak_ua 29 to 59 uA and qrefp_max_pc at most
0.373 pC (R4: both reference switches closed would draw about 0.4 mA through a whole p2); |x1| at most 0.770 V and
|x2| at most 0.573 V.

Run times in that run (8 cores, `signoff run -j 12`, two other simulations on the machine): each conversion point
50 to 58 minutes with the twelve side by side; offset samples 0.3 to 4 minutes; settle 3.7 (slow) and 11.9 (cold)
minutes; first10 3.8 minutes; stability, noise, int1_sign and the start-up decks under a minute a run;
signoff/ota.toml and signoff/int1_sc.toml 12 and 14 s. One conversion point alone on one core took 22 minutes at tt
(docs/attempts/ci_time.md). `make check` now runs one simulation a core (`SIGNOFF_JOBS` 8, Makefile).

Still open (signoff/pending): the offset row (one sample of 64 stops), the model and agree, inl, the logic bench, the flow, the datasheet, their planted
faults, the front end simulated extracted in the main configuration, the bias divider's CM after power-up, the
crossings, and the CI time (review R17).

## Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python environment in build/venv, the sequencer
compiled for d_cosim):

    make conv          # one two-half 128-clock transistor conversion at typical, vin = 0.32 V (VIN=... to change);
                       # about 20 to 25 minutes on one core; it prints the code, err_mv and power_uw, then exits
                       # with status 1 while the row agree (the model, not built yet) has no figure
    make check         # the tests: pytest, then signoff run on each configuration in signoff/, then signoff/pending

`make help` lists the design targets (`gmid`, `scaling`, `rtl`, `test`).

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), as well as ngspice 45
with d_cosim, Icarus Verilog and the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` is its verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on signoff/pending.

## Files

- cells/: one block a file (ota, int1_sc, int2_sc, summer, comparator, lvlshift, clkgen, bias) and the levels
  above (int1, int2, tempbridge), hand-written SPICE with the reason for each size beside it.
- benches/: ngspice decks and command benches (conv, offset, stability, settle, noise, int1_sign, start-up decks,
  block benches).
- rtl/sequencer.sv: the sequencer (wake, reset A, half A, reset B, half B, done).
- python/tempbridge/: gm/ID tables and sizing, coefficient scaling, reference loop and filter, decision records,
  the offset fit, the d_cosim glue, running ngspice.
- signoff/: the configuration, the copy of the locked limits, and pending.
- docs/review.md: the review table; docs/design-notes.md: design failures, causes and fixes.
- tests/: pytest tests, tests/cases (inputs the project writes), tests/faults (planted bugs).
