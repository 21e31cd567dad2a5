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

The last whole sign-off run is that of commit a82b33b (`bash .ci/run` on a clean clone with an empty HOME, on this
project's 8-core machine with nothing else running): 91 minutes (5473 s), exit 0. All three configurations ended
SIGNOFF PASS: signoff/int1_sc.toml (its drawn planted fault caught), signoff/ota.toml, and signoff/tempbridge.toml
with its three planted faults caught (int1_nside_refp by row int1_sign_d1, summer_x2_eight_units by row inl,
filter_long_in_reset by row logic_bench). Only SIGNOFF PASS is signed off. signoff/pending still lists the CI time
(review R17), a project row that signoff does not judge.

Figures of that run. ota and int1_sc are simulated from their extracted layouts (capacitance; the ota's fingers
joined by layout/reduce.py); bias, int2_sc, summer, comparator, level shifters and clkgen from their schematics.
signoff writes "on the schematic" for any run with a schematic cell in it. Corners: tt, slow (ss, 3.0 V, 125 C),
cold (ss, 3.0 V, -40 C), fast (ff, 3.6 V, -40 C). The datasheet (docs/datasheet.md) has the model's parameters at
each corner and the curves.

| row (limit) | worst figure | where | source |
|---|---|---|---|
| conv_typ (3 mV at tt), conv_all (4 mV) | 0.0595 mV at ±0.32 V, 0 at 0 V (code ±1290 and 0) | every corner | extracted front end |
| power (600 uW at tt) | 449.6 uW (383.7 slow, 403.2 cold, 529.0 fast) | tt | extracted front end |
| offset (±100 uV, mean + 3 sigma of 16 samples) | -21.8 uV (cancelled mean -18.5 uV, sigma 1.1) | cold | extracted front end |
| offset_stretch (±50 uV) / offset_uncancelled | -21.8 uV / -7868 uV | cold / tt | extracted front end |
| pm_ota1 / pm_ota2 (55 deg) | 84.4 / 81.0 deg | fast | extracted front end |
| pm_cm1 / pm_cm2 (55 deg) | 90.9 / 87.9 deg | fast | extracted front end |
| settle (0.05 %, slow and cold) | 0.0076 % | slow | extracted front end |
| noise, stretch (30 uVrms, an estimate from .noise) | 9.89 uVrms (8.37 tt, 7.12 cold, 7.24 fast) | slow | extracted front end |
| inl (2 LSB of 13 bits over ±400 mV, 1024 clocks) | 0.107 LSB (0.106 slow, 0.098 cold, 0.093 fast) | tt | model, parameters from block runs of the extracted front end |
| agree (3 mV, model against transistors) | 0.496 mV (model ±1292, transistors ±1290); 0 elsewhere | slow, ±0.32 V | model and extracted front end |
| logic_bench / logic_reset (0 / 0) | 0 / 0 | one run | RTL in Icarus |
| flow_setup / flow_hold (0 ns), flow_route (0) | 198.9 ns (slow) / 0.108 ns (fast), 0 violations, 835 cells | slow and fast, 5 % derate | routed logic (OpenROAD flow) |
| first10 (own, R2: 9 of 10) | 10 | tt | extracted front end |
| cm_wake (own, R15 and R17: 20 mV) | 8.0 mV | slow | extracted front end |
| int1_sign_d0 / _d1 (own, R3) | +0.4776 / -0.3178 V | slow / fast | extracted front end |
| int1_sign_dd / _nn (own, R4: ±10 mV) | -0.51 / -0.54 mV | fast | extracted front end |
| ota1_start_hi / _lo (own, R10: ±100 mV) | 68.5 / 34.9 mV | fast | extracted front end |
| ota2_start_hi / _lo (own, R10) | 23.4 / -43.9 mV | fast / slow | extracted front end |
| ota1_vicm_rst (own, R15: 0 to 1.9 V at cold) | 1.331 V | cold | extracted front end |
| ota_ugf (signoff/ota.toml, 9 MHz) | 15.9 MHz | slow | extracted layout |
| c1p / c1n (signoff/int1_sc.toml, 0.39 to 0.41) | 0.398 / 0.398 | every corner | extracted layout |

Conversion points: first10_equal 10 at ±0.32 V at every corner, 4 at 0 V (the first decisions there are ties);
dl_mismatch 0 everywhere; the model's code equals the transistors' at tt, cold and fast and at 0 V, though up to a
third of the 128 decisions differ after near-ties (model_decisions_differing 40 at tt, +0.32 V); vcm_wake_mv 4.5 to
8.0. The cancelled offset's mean over the samples moves from -0.6 uV (fast) to -18.5 uV (cold) on the extracted
front end with the buffered CM levels, against ±0.8 uV on the schematic before; its cause is not found yet. The
crossings (outside CI, `make crossings`, docs/crossings.md) ran on today's cells at 77ff169 with the front end
extracted, before the model existed: 69 runs, every row met but agree (no model then).

Run times in that run (8 cores, `signoff run -j 8`), from the start of `.ci/run` (13:27): set-up and pytest under
a minute; signoff/int1_sc.toml and signoff/ota.toml under a minute each; each conversion point 24.2 to 28.0 minutes
with eight side by side (each runs the model's block runs first, 33 to 41 s in the model bench), in a wave of eight
that ended 24 to 28 minutes in and one of four that ended 52; the 64 offset samples from the end of the first wave
on, ending 79 minutes in; stability, model, logic, noise, int1_sign, the
start-up decks and first10 in the minutes after: model 38 to 46 s a corner (block runs 33 to 41 s, the Icarus
conversions 5 s), logic 1 s, flow 1.7 minutes, noise and stability about 30 s a corner, first10 2.9 to 3.4 minutes;
settle 2.3 minutes at slow and 14.3 at cold, started last and ending 89 minutes in; the three planted faults 86 s.

Still open (signoff/pending): the CI time (review R17: 91 minutes against the 45 it aims at; the specification aims
at 30).

## Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python environment in build/venv, the sequencer
compiled for d_cosim):

    make conv          # one two-half 128-clock transistor conversion at typical, vin = 0.32 V (VIN=... to change),
                       # with the model's block runs and its conversion at the same vin: code, err_mv, power_uw,
                       # agree_mv; 29 minutes on a clean clone with an empty HOME, set-up included (run of 1548280:
                       # code 1290, err_mv 0.0595, agree_mv 0, every row it feeds met; exit 0)
    make check         # the tests: pytest, then signoff run on each configuration in signoff/, then signoff/pending

`make help` lists the design targets (`gmid`, `scaling`, `rtl`, `test`, `layout`, `layout-png`, `crossings`, `flow`,
`datasheet-plots`).

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`), as well as ngspice 45
with d_cosim, Icarus Verilog, the kit's OpenROAD flow scripts under FLOW_HOME (OpenROAD, Yosys with read_slang) and
the IHP SG13G2 kit under PDK_ROOT. The last line of `signoff run` is its verdict:
only SIGNOFF PASS is signed off. SIGNOFF OPEN means every failing item is on signoff/pending.

## Files

- cells/: one block a file (ota, int1_sc, int2_sc, summer, comparator, lvlshift, clkgen, bias) and the levels
  above (int1, int2, tempbridge), hand-written SPICE with the reason for each size beside it.
- benches/: ngspice decks and command benches (conv, offset, stability, settle, noise, model, logic, int1_sign,
  start-up decks, block benches) and the SystemVerilog benches of the model and the logic.
- rtl/: the logic in synthesisable SystemVerilog: sequencer.sv (wake, reset A, half A, reset B, half B, done),
  coi_filter.sv (the CoI filter, code and over-range), tempbridge_logic.sv (the two together, the flow's top).
- model/loop_model.sv: the real-number loop model; its parameters come from block runs at the same corner
  (python/tempbridge/blockruns.py, decks in benches/blocks/).
- flow/: run.sh and its inputs, the logic through the kit's stock OpenROAD flow (bench flow, `make flow`).
- docs/datasheet.md: the datasheet, with its curves (`make datasheet-plots`, tools/datasheet_plots.py).
- python/tempbridge/: gm/ID tables and sizing, coefficient scaling, reference loop and filter, decision records,
  the offset fit, the d_cosim glue, running ngspice, the model's block runs and its Icarus runs, the INL fit, the
  logic bench's checks.
- signoff/: the configuration, the copy of the locked limits, and pending.
- docs/review.md: the review table; docs/design-notes.md: design failures, causes and fixes.
- layout/: the drawing scripts of ota and int1_sc (gdstk with the kit's PCells), reduce.py (the ota's extracted
  fingers as one instance each), png.py (the pictures in docs/).
- crossings/, tools/crossings.py: `make crossings`, outside CI; docs/crossings.md its results.
- tests/: pytest tests, tests/cases (inputs the project writes), tests/faults (planted bugs).
