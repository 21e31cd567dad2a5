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

Figures of single runs made while designing, on the schematic (every block as transistors, kit devices, estimated
wire loads), with `signoff sim signoff/tempbridge.toml BENCH --corner C`. The whole sign-off (`make check`) is the
judge; its verdict and everything not met are on signoff/pending.

| row (limit) | figure | corner | run | source |
|---|---|---|---|---|
| conv_typ (3 mV), conv_all (4 mV), power (600 uW), agree (3 mV) | not measured: the whole-chip bench does not finish yet | | `signoff sim ... conv --corner tt --at vin=0.32` | schematic |
| offset (\|mean\| + 3σ ≤ 100 uV) | known answer: +100 uV planted read 99.05 to 100.18 uV cancelled, 16 mismatch samples; uncancelled -2.9 to +3.3 mV | tt | `signoff sim ... offset --corner tt --at vdiff=1e-4` | schematic |
| pm_ota1 / pm_ota2 (≥ 55 deg) | 91.4 / 78.7 deg (worst of p1, p2, reset in p1 and in p2) | tt | `signoff sim ... stability --corner tt` | schematic |
| pm_cm1 / pm_cm2 (≥ 55 deg) | 95.2 / 89.3 deg | tt | `signoff sim ... stability --corner tt` | schematic |
| settle (≤ 0.05 %, slow and cold) | 0.0001 %, window 254 ns | tt only so far | `signoff sim ... settle --corner tt` | schematic |
| noise, stretch (≤ 30 uVrms) | 16.9 uVrms, an estimate from .noise | tt | `signoff sim ... noise --corner tt` | schematic |
| int1_sign_d0 / _d1 (own, R3) | +0.480 / -0.320 V a clock (known answer +0.48 / -0.32) | tt | `signoff sim ... int1_sign --corner tt` | schematic |
| int1_sign_dd / _nn (own, R4) | -0.76 / -0.76 mV: no reference switch closes while d = db | tt | `signoff sim ... int1_sign --corner tt` | schematic |
| ota1_start_hi / _lo (own, R10) | -48.0 / -48.0 mV output CM error after reset from each rail | tt | `signoff sim ... ota1_start --corner tt` | schematic |
| inl, logic, flow rows | not built yet | | | |

Run times of the benches, measured on this machine (8 cores) one run at a time: stability 31 s, ota1_start 27 s,
int1_sign about 20 s, noise 4 s, offset about 1 to 1.5 min a sample (16 samples ran in 3 minutes on 8 cores), settle
under 7 minutes with a 0.2 ns step limit (now 2 ns, not timed again), conv not finished (see signoff/pending). The
time of the whole `make check` is printed by the CI log.

## Set-up and use

Two commands do all set-up on a fresh machine (Debian packages, a Python environment in build/venv, the sequencer
compiled for d_cosim):

    make conv          # one two-half 128-clock transistor conversion at typical, vin = 0.32 V (VIN=... to change)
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
