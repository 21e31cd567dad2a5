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

The last whole sign-off run is that of commit 28cc462 (`make check` by .ci/run on a clean clone, empty HOME): it
ended SIGNOFF OPEN (every failing item on signoff/pending) and took 113 minutes in CI on 8 cores (6776 s; 128
minutes in a local run of the same commit that shared the machine with one more conversion). All figures are on the
schematic: every block as transistors, kit devices, estimated wire loads; no layout is drawn yet. Corners: tt,
slow (ss, 3.0 V, 125 C), cold (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, -40 C). Only SIGNOFF PASS is signed off.

Conversion figures of that run (bench conv, one two-half 128-clock conversion a point, schematic):

| figure | tt | slow | cold | fast |
|---|---|---|---|---|
| err_mv at -0.32 / 0 / +0.32 V (conv_typ 3 mV at tt, conv_all 4 mV) | 0.437 / 0.000 / 0.437 | 0.437 / 0.000 / 0.437 | 0.437 / 0.000 / 0.437 | 0.437 / 0.000 / 0.437 |
| code at ±0.32 V | ±1292 | ±1292 | ±1292 | ±1292 |
| power_uw (power 600 uW, at tt) | 399.5 | 341.7 | 358.5 | 469.6 |
| first10_equal at ±0.32 V / 0 V (R2) | 10 / 0 | 10 / 0 | 10 / 0 | 10 / 10 |
| dl_mismatch (R18) | 0 | 0 | 0 | 0 |

irefp_peak_ua read 29 to 59 uA and qrefp_max_pc 0.26 to 0.43 pC over the points (R4: both reference switches
closed would draw about 0.4 mA through a whole p2); |x1| stayed under 0.771 V and |x2| under 0.572 V. At 0 V the
first decision is a tie (y = 0): the ideal loop takes d = 1 there and the transistors its complement, so the whole
first ten differ while the code is exact; at +0.32 V the bench first10 repeats the comparison alone.

The other rows that run was judged on (offset and its stretch, pm_ota1, pm_ota2, pm_cm1, pm_cm2, settle at slow and
cold, the project's int1_sign and start-up rows) were met, as SIGNOFF OPEN with none of them on signoff/pending
says; that run's table of their figures was not kept, and the next whole run's figures take this place. Figures of
those benches from single-corner runs of the same cells (`signoff sim`, schematic): settle 0.00034 % at slow
(window 234.8 ns) and 0.00023 % at cold (236.6 ns); noise 16.2 uVrms at tt (an estimate from .noise); int1_sign
+0.4794 to +0.4796 V (d = 0) and -0.3197 to -0.3198 V (d = 1) against +0.48 and -0.32 V; ota1_start -11 to -31 mV,
ota2_start +8 to +28 mV after reset.

Still open (signoff/pending): the model and agree, inl, the logic bench, the flow, the layout, the datasheet, their
planted faults, the crossings, the reset common mode (review R15) and the CI time (review R17).

Run times of that whole run: each of the twelve conversion points took 88 to 97 minutes with twelve runs on 8
cores (tt 92 to 94, slow 88 to 90, cold and fast 96 to 97); one point at tt took 22 minutes on one core in a
run beside other work (docs/attempts/ci_time.md). The other benches (offset's 64 mismatch samples, stability, settle, noise, the block decks) took about 20
minutes together after them.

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
