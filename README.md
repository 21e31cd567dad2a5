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

Figures of the last whole sign-off run (`make check` by .ci/run on a clean clone, 16 to 19 minutes on 8 cores; the last run ended SIGNOFF OPEN), on the
schematic: every block as transistors, kit devices, estimated wire loads; no layout is drawn yet. Worst over the
corners tt, slow (ss, 3.0 V, 125 C), cold (ss, 3.0 V, -40 C) and fast (ff, 3.6 V, -40 C), as signoff's table gives
it. Everything not met is on signoff/pending; only SIGNOFF PASS is signed off.

| row (limit) | worst figure | where | source |
|---|---|---|---|
| conv_typ (3 mV), conv_all (4 mV), power (600 uW), agree (3 mV) | not measured: the whole-chip bench stops with 'timestep too small' | every corner | schematic |
| offset, cancelled (\|mean\| + 3σ ≤ 100 uV) | 4.04 uV (16 mismatch samples a corner) | fast | schematic |
| offset_stretch (≤ 50 uV) / offset_uncancelled (printed) | 4.04 uV / 5.2 mV, 3σ | fast / tt | schematic |
| pm_ota1 / pm_ota2 (≥ 55 deg; worst of p1, p2, reset in p1 and in p2) | 86.8 / 76.6 deg | fast | schematic |
| pm_cm1 / pm_cm2 (≥ 55 deg) | 93.3 / 88.4 deg | fast | schematic |
| settle (≤ 0.05 %, slow and cold) | 0.00029 % at slow, window 255 ns; cold not measured in that run (see signoff/pending) | slow | schematic |
| noise, stretch (≤ 30 uVrms, an estimate from .noise) | 18.1 uVrms | slow | schematic |
| inl, logic_bench, logic_reset, flow rows | not built yet | | |
| int1_sign_d0 / _d1 (own, R3; known answer +0.48 / -0.32 V) | +0.4794 / -0.3197 V | slow | schematic |
| int1_sign_dd / _nn (own, R4; no reference switch while d = db) | -0.83 / -0.83 mV | fast | schematic |
| ota1_start_hi / _lo (own, R10; output CM error after reset, ±100 mV) | -48.0 / -48.0 mV | tt | schematic |
| ota2_start_hi / _lo (own, R10) | +19.2 / +19.2 mV | fast | schematic |

A run of the offset deck with +100 uV planted (`signoff sim signoff/tempbridge.toml offset --corner tt --at
vdiff=1e-4`, 16 mismatch samples) read 99.05 to 100.18 uV cancelled: the known answer of review R8 on the circuit.

Run times, from the run folders of that whole run (8 cores, runs in parallel): conv stops within 1 to 2 minutes a
point; offset about 1 to 1.5 minutes a sample (64 samples); stability about 30 s a corner; ota1_start and
ota2_start about 30 s; int1_sign about 20 s; noise about 5 s; settle 2.7 minutes at slow. The whole
`make check` took 19 minutes.

## Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python environment in build/venv, the sequencer
compiled for d_cosim):

    make conv          # one two-half 128-clock transistor conversion at typical, vin = 0.32 V (VIN=... to change);
                       # for now it stops early with the simulator error on signoff/pending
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
