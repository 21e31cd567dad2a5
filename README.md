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

The last whole sign-off run is that of commit f946741 (`bash .ci/run` on a clean clone with an empty HOME, on this
project's 8-core machine, with fourteen conv runs beside it at the lowest priority): 93 minutes (5590 s, 37,105 s of
user CPU), exit 0. The run before it with nothing else on the machine, of aa66750 (the same circuits and benches
but for the cm_wake row's reading), took 87 minutes (36,469 s of user CPU) and printed the same figures.
signoff/int1_sc.toml, signoff/ota.toml and signoff/tempbridge.toml each ended SIGNOFF PASS; every row was met at
every corner and the three planted faults were caught. Only SIGNOFF PASS is signed off.

Figures. ota and int1_sc are simulated from their extracted layouts (capacitance; the ota's fingers joined by
layout/reduce.py); bias, int2_sc, summer, comparator, level shifters and clkgen from their schematics. signoff writes
"on the schematic" for any run with a schematic cell in it. Corners: tt, slow (ss, 3.0 V, 125 C), cold (ss, 3.0 V,
-40 C), fast (ff, 3.6 V, -40 C). Every figure below is from the whole run of f946741. The datasheet
(docs/datasheet.md) has the model's parameters at each corner and the curves.

| row (limit) | worst figure | where | source |
|---|---|---|---|
| conv_typ (3 mV at tt), conv_all (4 mV) | 0.0595 mV at ±0.32 V, 0 at 0 V (code ±1290 and 0, decode_diff 0), all twelve points | every corner | extracted front end |
| power (600 uW at tt) | 456.9 uW (390.1 slow, 409.9 cold, 537.4 fast) | tt | extracted front end |
| offset (±100 uV, mean + 3 sigma of 16 samples) | 1.55 uV (mean +1.29, sigma 0.09; tt +0.24, slow -0.48, cold -0.55) | fast | extracted front end |
| offset_stretch (±50 uV) / offset_uncancelled | 1.55 uV / -7914 uV (mean - 3 sigma) | fast | extracted front end |
| pm_ota1 / pm_ota2 (55 deg) | 84.4 / 81.0 deg | fast | extracted front end |
| pm_cm1 / pm_cm2 (55 deg) | 90.9 / 87.9 deg | fast | extracted front end |
| settle (0.05 %, slow and cold) | 0.0075 % | slow | extracted front end |
| noise, stretch (30 uVrms, an estimate from .noise) | 9.89 uVrms (7.12 to 9.89) | slow | extracted front end |
| inl (2 LSB of 13 bits over ±400 mV, 1024 clocks) | 0.105 LSB (0.091 to 0.105) | cold | model, parameters from block runs |
| agree (3 mV, model against transistors) | 0.496 mV (model ±1292, transistors ±1290) at slow ±0.32 V; 0 elsewhere | slow | model and extracted front end |
| logic_bench / logic_reset (0 / 0) | 0 / 0 | one run | RTL in Icarus |
| flow_setup / flow_hold (0 ns), flow_route (0) | 198.95 ns / 0.114 ns, 0 violations | slow and fast, 5 % derate | routed logic |
| first10 (own, R2: 9 of 10) | 10 | tt | extracted front end |
| cm_wake (own, R15 and R17: 20 mV) | 6.18 mV at -0.32 V (3.87 to 6.18 over the corners and inputs) | slow | extracted front end |
| int1_sign_d0 / _d1 (own, R3) | +0.4776 / -0.3179 V | slow / fast | extracted front end |
| int1_sign_dd / _nn (own, R4: ±10 mV) | -0.50 / -0.55 mV | fast | extracted front end |
| ota1_start_hi / _lo (own, R10: ±100 mV) | 59.6 / 59.6 mV | fast | extracted front end |
| ota2_start_hi / _lo (own, R10) | 21.0 / 21.0 mV | fast | extracted ota, schematic int2_sc |
| ota1_vicm_rst (own, R15: 0 to 1.9 V at cold) | 1.304 V | cold | extracted front end |
| strobe_margin (own, R20: 20 ns at 45 % duty) | 64.6 ns (77.2 cold, 97.8 tt, 124.3 fast) | slow | schematic clkgen and comparator |
| pm_vcmi / pm_vcmo / pm_vcmc (own, R21: 55 deg) | 60.0 / 88.5 / 88.0 deg | fast | schematic bias cell |
| vcm_start_hi / _lo (own, R21: 20 mV at the end of the wake) | 2.83 / 2.15 mV | slow | schematic bias cell |
| ota_ugf (signoff/ota.toml, 9 MHz) | 15.9 MHz | slow | extracted layout |
| c1p / c1n (signoff/int1_sc.toml, 0.39 to 0.41) | 0.398 / 0.398 | every corner | extracted layout |

Conversion points: the code is the RTL filter's (rtl/coi_filter.sv in d_cosim beside the sequencer) and
decode_diff, its distance from the reference decode of the strobed decisions, is 0 at every point. The offset
samples read the product's first conversion after power-up (12-clock wake, CMFB recharge in its first 4 clocks);
its time term is -0.39 uV at tt and -0.59 uV at cold (docs/design-notes.md, section Offset bench).

Run times in the run of f946741 (8 cores, `signoff run -j 8`), from the start of `.ci/run` (tools/bench_times.py on
its folder; each bench's share of the CPU is in docs/attempts/ci_time.md): set-up, pytest and signoff/int1_sc.toml and
signoff/ota.toml about a minute together; each conversion point 31.2 to 38.8 minutes with eight side by side (block
runs of the model first; ngspice's own CPU 1,783 to 2,213 s a point, 261 to 302 thousand time points), in a wave of
eight that ended 32 to 38 minutes in and one of four that ended 71 to 74 minutes in; the 64 offset samples 1.9 to
2.8 minutes each from 36 minutes on, ending 74 minutes in; then stability 1.3 to 1.6 minutes a corner, model 0.8 to
1.0, noise 0.7 to 0.8, logic 1 s, flow 2.6 minutes, int1_sign 0.3, ota1_start 1.2 to 1.7, ota2_start 0.5 to 0.6,
clkgen_t 1.3 to 1.5 (two runs a corner: duty 0.5 and 0.45), bias_start 2 to 3 s, first10 5.9 minutes (tt only);
settle 3.4 minutes at slow and 18.3 at cold, started 73 minutes in and ending 92 minutes in (the run's tail); the
three planted faults 1.7 minutes. The whole run's CPU is 1.00 times that of e6a8e04's run on the same machine
(docs/attempts/ci_time.md).

Still open (signoff/pending): the p1 side at 45 % duty, not simulated; the CI time (review R17: 93 minutes against
the 45 it aims at, the specification's 30, and a CPU ratio of 1.00 to e6a8e04 against 0.5); conv at fast at -0.4 V,
an input no row uses, stopped at a strobe (conv_stop_fast; docs/design-notes.md, section Whole chip).

## Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python environment in build/venv, the sequencer
compiled for d_cosim):

    make conv          # one two-half 128-clock transistor conversion at typical, vin = 0.32 V (VIN=... to change),
                       # with the model's block runs and its conversion at the same vin: code, err_mv, power_uw,
                       # agree_mv, decode_diff (the RTL filter's code against the reference decode); 29 minutes on a
                       # clean clone with an empty HOME, set-up included (run of aa66750: code 1290, err_mv 0.0595,
                       # agree_mv 0, power_uw 456.9, every row it feeds met; exit 0)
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
  clkgen_t, the start-up decks ota1_start, ota2_start and bias_start, block benches) and the SystemVerilog benches of
  the model and the logic; conv_logic.sv is the logic as conv runs it in d_cosim (the filter writes its code). The
  benches that take more than a minute print their cost as ngspice counts it (tran_points, tran_iterations,
  tran_cpu_s; cost_post.py for the decks), the flow its CPU seconds (flow_cpu_s).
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
- tools/bench_times.py: each bench's share of a whole run, from its run folders (docs/attempts/ci_time.md);
  tools/osdiwrap.c, python/tempbridge/runaway.py and tools/strobe_stress.py: the diagnosis of Newton iterates that
  leave the rails (docs/design-notes.md, section Whole chip), outside CI.
- tests/: pytest tests, tests/cases (inputs the project writes), tests/faults (planted bugs).
