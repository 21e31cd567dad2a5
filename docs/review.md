# Review table

Each finding of the plan's design review ("Design review of the tempbridge plan", findings R1 to R12), and each case
of its second review, with the test or run that covers it here, or the part it comes with. "Row" names a row of
signoff/tempbridge.toml or of the locked limits; "test" a pytest test under tests/.

## Design review

| finding | what covers it |
|---|---|
| R1 half-B sign applied twice | test `tests/test_refloop.py` (all-ones A with all-zeros B gives +M(M-1), swapped -M(M-1)); rows conv_typ and conv_all at -0.32, 0, +0.32 V (the conv bench decodes the transistor decisions with the same filter) |
| R2 which clock gives v[0] | test `tests/test_refloop.py` (a single 1 at clock k of half A moves S by M-1-k); bench first10 (the conv deck cut after half A's first ten clocks at +0.32 V, row first10 at tt: its tt run read 10 of 10, `signoff sim ... first10 --corner tt`); conv prints `first10_equal` at every point: the whole run of 28cc462 read 10 at ±0.32 V at every corner, and at 0 V 0 at tt, slow and cold and 10 at fast, where the first decision is a tie (y = 0) that the ideal loop and the transistors resolve oppositely |
| R3 no sign convention | rows int1_sign_d0 and int1_sign_d1 (bench int1_sign: u = +0.2 V, one clock with d = 0 and one with d = 1; with the scaled c1 = 0.4 the known answers are +0.48 V and -0.32 V); sign table in architecture, section Signs, and in the comments of cells/int1_sc.spice and cells/int1.spice |
| R4 both reference switches closed | rows int1_sign_dd and int1_sign_nn (a clock with d = db = 1 and one with d = db = 0 leave x1 still); the conv bench prints `irefp_peak_ua` and `qrefp_max_pc` (largest charge from refp in one clock) at every vin, including 0: in the whole run of 28cc462, 29 to 59 uA and at most 0.43 pC over the twelve points, against about 0.4 mA through a whole p2 with both switches closed |
| R5 settling budget | row settle (bench settle: integrator 1 on clkgen's own phases, largest step, settled value from a copy with a stretched p2) at slow and cold; it prints `window_ns`, the reference-switch edge to p2e; clkgen's SR-latch clock from two level shifters (cells/clkgen.spice) |
| R6 CM phase margin after extraction | rows pm_ota1, pm_ota2, pm_cm1, pm_cm2 (bench stability: ota and its SC network instanced apart, the differential loop opened at the OTA output port and the CM loop between cmsense and cmctl; p1, p2 and reset in both phases); since 745b28d on the extracted ota and int1_sc: 84.4, 81.0, 90.9 and 87.9 deg at worst (fast) in the whole run of 9dd52ef |
| R7 CI time | the README's bench times, measured on the last whole run; see R17 below for what is still over budget |
| R8 finite-gain term in the offset drift | bench offset with d = 1,0,0,1 repeated; test `tests/test_slopefit.py` (+100 uV reads 100 ± 5 uV, 200 uV twice that, a leak at A0 = 1000 reads under 5 uV); a run of the offset deck with +100 uV planted (`--at vdiff=1e-4`, 16 mismatch samples at tt) read 99.05 to 100.18 uV cancelled |
| R9 model parameters from a bench of another corner | the model and conv benches each run the block decks of python/tempbridge/blockruns.py (benches/blocks/: both OTAs' DC sweep, the integrators' charge transfer with d held 0 and 1, the summer's weights and the comparator's trip point) in their own run folder at their own corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and pass the parameters to the model as plusargs; nothing is shared or cached. Rows inl (bench model, every corner) and agree (bench conv, every corner and input); tests `tests/test_blockruns.py` (the arithmetic from deck output to parameters) and `tests/test_modelrun.py` (the model at its defaults takes the reference loop's decisions); planted fault summer_x2_eight_units (the summer's x2 branch doubled: the block run reads a2 = 7.99 and row inl reads 7.18 LSB at tt, `signoff sim` on a patched copy; caught at every corner in the whole run of a82b33b); the whole run of a82b33b: inl 0.093 to 0.107 LSB and agree 0 to 0.496 mV at every corner |
| R10 SC CMFB charge never set | rows ota1_start_hi/lo and ota2_start_hi/lo (benches ota1_start, ota2_start: two copies on their own bias cells, outputs and CMFB plates started at opposite rails; the wake line cmrst recharges the CMFB capacitors in the non-overlap gaps of the wake); the conv bench starts from a supply ramp and runs the sequencer's 12-clock wake (the recharge in its first 4 clocks) |
| R11 mode changes corrupt the code | the sequencer (rtl/sequencer.sv): long latched at start, start ignored while busy, pol only inside resets; bench seq_cosim shows a start during wake and one during half A ignored; the filter (rtl/coi_filter.sv) clears its accumulators after each half and freezes them in reset clocks. Rows logic_bench and logic_reset (bench logic: benches/logic_tb.sv checks every clock against the documented sequence and each conversion against a fresh one and the Python reference filter, with long toggled while busy, starts during a half, held starts, a start during the wake, restarts back to back and a reset inside half A; benches/logic_reset_tb.sv counts unknown output bits); tests `tests/test_logic.py`; planted fault filter_long_in_reset (long latched in reset clocks: the toggle cases fail; caught in the whole run of a82b33b); in that run logic_bench 0 failures over 59 conversions and logic_reset 0 unknown output bits |
| R12 input CM undefined | conv at the CM extremes, outside CI (docs/crossings.md: `make crossings` at 77ff169, cells of 9edfff6, ota and int1_sc extracted): input CM vdda/2 ± 150 mV, reference CM ± 50 mV and both combined shifts (virtual ground ±200 mV) at tt, the combined shifts at cold, slow and fast, and ibias ±20 %: the code nearest +0.32 V (1290) in 14 of 15 conversions and 1292 (0.44 mV) in one; conv prints OTA1's input CM settled at the end of each phase (vicm1_low_v, vicm1_high_v; test `tests/test_phaseends.py`): 1.034 to 1.352 V at 3.0 V, inside the pair's 0 to 1.9 V range at cold, and 1.034 to 1.588 V over all fifteen |

## Second review (cases found by reading the plan)

| case | held? | what covers it |
|---|---|---|
| 1 a start during wake lost, busy undefined there | held | rtl/sequencer.sv states that busy is 1 from reset until wake ends and accepts any start sampled with busy = 0; bench seq_cosim sends a start during wake (ignored, busy = 1); the logic bench's parts wake and wake_held start during the wake, row logic_bench |
| 2 settle bench with no settled value | held | bench settle takes the settled value from a second copy of the same circuit whose p2 is stretched to 1.25 us, and err_pct is the difference at 200 ns divided by that copy's step |
| 3 phase margin not checked in reset | held | bench stability adds reset with the real reset switches in p1 and in p2; each figure is the worst over all configurations |

## Review of the first cut (R13 to R18)

| finding | state | what covers it |
|---|---|---|
| R13 settle window measured at 0 V | repaired | bench settle: thresholds at {vdd}/2 (`.csparam vhalf`), the decision from each copy's own comparator strobed by its clkgen's pc, the largest step taken in the second clock (d = 0 with u = +400 mV); a window outside 150 to 245 ns, a wrong decision or a step more than 10 % off 0.56 V ends the run with an error; row settle at slow and cold |
| R14 noise estimate | repaired | test `tests/test_coinoise.py` (white, RC, correlated RC and 1/f spectra against closed forms and a brute-force sum, chopping, garbled spectra; the bench's sign cases and leakage bound); row noise (bench noise, every corner; its held operating point starts from the free one, so it runs at cold too, test `tests/test_coinoise.py`): single-corner runs on the extracted front end at 48c2d32 read 8.37 uVrms at tt, 9.89 at slow (the worst), 7.12 at cold and 7.24 at fast; an estimate from .noise |
| R15 OTA output CM in reset | repaired | the CMFB recharge is on its own line, the sequencer's cmrst gated into the non-overlap gaps (cells/clkgen.spice), not on rst; row ota1_vicm_rst (ota1_start at cold: 1.46 V against the pair's 1.9 V top); rows ota1_start_hi/_lo and ota2_start_hi/_lo on two copies with their own bias cells, started at opposite rails (the deck stops unless the starts differ): within 72 mV at the first p2 after reset at tt; bench stability counts the CM loops in reset; the CM levels after power-up: each buffered from its string tap (cells/bias.spice), row cm_wake 4.5 to 8.0 mV over the corners in the whole run of 9dd52ef (194 mV at tt before) |
| R16 figures never produced | repaired | every figure this table names was printed by the run it names; conv finished at every corner in the whole run of 28cc462 and printed first10_equal, irefp_peak_ua, qrefp_max_pc and dl_mismatch at each point (R1, R2, R4 above); the short R2 deck is bench first10 (row first10 at tt) |
| R17 whole chip in CI time | not met after six attempts | docs/attempts/ci_time.md; the whole run of f946741 (front end extracted, with the model, logic and flow benches) took 93 minutes on 8 cores against 45, a conv point 31.2 to 38.8 minutes with eight side by side, and 1.00 times the CPU of e6a8e04's whole run on the same machine against the 0.5 aimed at; each bench's share of the CPU there; signoff/pending, ci_time |
| R18 lesser points | repaired | conv decodes dl and prints dl_mismatch (0 at every point of the whole run of 28cc462); clkgen's comments say which shifter edge sets the latch; single-stage line drivers; the swing scaling at the measured 5.2 mV (same coefficients, python/tempbridge/scaling.py); offset, int1_sign, ota1_start and ota2_start start from a supply ramp and their tt logs show no transient fallback; in the whole runs of 9dd52ef and 3640d0e signoff noted the transient fallback again for offset (with the buffered bias levels): not yet looked into (review R22) |

## Review of the drawn front end (R19 to R24)

Figures from single-corner `signoff sim` runs on the extracted front end unless a whole run is named.

| finding | state | what covers it |
|---|---|---|
| R19 offset cannot tell the polarity swap from elapsed time | repaired | bench offset's `order` and `wait` parameters (the rows keep order 0, wait 0, the sequencer's shortest timing). Cause found: not the power-up but the end of the OTAs' CMFB recharge, whose rest charge differs from the running loop's state by the CMFB's own offset; the term stayed at -5.29 uV (tt) and -5.86 uV (cold) with a 12-clock wake recharging throughout. Removed in the product: cmrst high in the wake's first 4 clocks only (rtl/sequencer.sv), 11 clocks before half A. Nominal runs in both orders (`signoff sim ... offset --samples 0`, front end extracted): a time term of -0.39 uV at tt and -0.59 uV at cold, a polarity term of +0.44 and +0.31 uV; the known answer of R8 reads 99.77 uV for +100 uV and 199.45 uV for +200 uV at tt (docs/design-notes.md, section Offset bench). Test `tests/test_slopefit.py`: a planted drift of 2 uV a clock on a 100 uV input over the deck's windows (clocks 15..30 and 33..48) reads vos_a 146, vos_b -18, cancelled 82 uV, in the other order 182, -54 and 118 uV; the post script on generated records in both orders; `tests/test_sequencer.py` and the logic bench hold cmrst to the wake's first 4 clocks |
| R20 the clock's duty range stated nowhere | repaired | clkgen_t's parameter duty and row strobe_margin (20 ns at 45 % duty, every corner): 64.6 ns at slow, 77.2 cold, 97.8 tt, 124.3 fast in the whole run of aa66750 (decision time from clkgen_t's own comparator at its trip point, 3.85 ns at slow against comparator_t's 3.905); conv and first10 take duty (SIGNOFF_DUTY, 0.45 to 0.55, default 0.5); settle takes duty: 0.0075 % at slow and 0.0022 % at cold at 55 % (not in CI); the design notes' strobe figures are today's (section clkgen). The p1 side at 45 % is not simulated: signoff/pending, settle_p1_duty45 |
| R21 CM-level buffers' stability and start-up | repaired | rows pm_vcmi, pm_vcmo, pm_vcmc (bench stability, each buffer's loop opened at its inverting gate with the p1, p2 and reset loads; 55 deg) and vcm_start_hi, vcm_start_lo (bench bias_start, two unshared copies started at vdda and at vss, read at the end of the product's wake; 20 mV), each met at every corner in the whole run of aa66750 (README, Results): 60.0, 88.5 and 88.0 deg at fast, 2.83 and 2.15 mV at slow. The vcmo and vcmc followers run at 2 uA (0.5 V/us on their 4 pF) and the wake is 12 clocks: bias_start prints each level's time to within 20 mV from each rail, 3.56 us after the ramp at worst (slow, vcmc from vss; 4.49 us with ibias 20 % low) against the 6.5 us to the wake's end. The current-mirror buffers of 38413e4 are not in (docs/design-notes.md, section Common-mode levels after power-up). Test `tests/test_bias_benches.py` holds the deck's copy of the bias cell to cells/bias.spice and reads known two-pole loops with the deck's loop lines |
| R22 offset deck's nominal run stops at cold | repaired | the deck on clkgen-like edges (0.40 ns 10-90 % shaped ramps) through 1 kOhm, about clkgen's drivers (through 50 Ohm one fast draw stopped at a p2 edge in the whole run of bcbbe66, the gate line's iterate at -13.5 V), a uic start from the all-zero state, abstol 1e-10: the nominal run and all 16 samples at each corner finished (`signoff sim ... offset` on this commit's cells, and the whole run of aa66750: cancelled 1.55 uV at worst, fast), no transient-fallback note |
| R23 CI time | offset repaired; conv's step limit near the edges tried, not kept | the 64 offset runs took 131 CPU-minutes in the whole run of aa66750 (106 to 141 s each, with the wake 8 clocks longer), against about 320 before the deck was reworked; conv's 1 ns limit only near the edges (attempt 4 of docs/attempts/ci_time.md, first10's deck at tt under the runaway wrapper) took 1 % more Newton iterations: 6 % fewer accepted time points, 28 % more rejected; a 10 ns limit on the offset deck stopped at tt and cold (attempt 5); conv and the benches over a minute now print their cost (tran_points, tran_iterations, tran_cpu_s), and tools/bench_times.py gives each bench's share of a whole run (run of f946741: conv 68.8 % of the CPU, the offset samples 24.3 %) |
| R24 lesser points | repaired but two | conv's code is the RTL filter's (rtl/coi_filter.sv with the sequencer in d_cosim, benches/conv_logic.sv) and conv prints decode_diff: 0 at all twelve points of the whole run of aa66750 (codes ±1290 and 0); test `tests/test_cosim.py` runs the logic in d_cosim on a fixed pseudo-random decision stream and checks its code against the reference decode (and that one clock later reads another code). The swing scaling at 7.9 mV uncancelled: the same c1, c2, a1, a2 (python/tempbridge/scaling.py). The second moments of the OTA's sinks and of int1_sc's Sn and Sp groups: left, with the reason, in the layout notes (both sit after the cross-over). The layout pictures carry whole, wrapped titles (layout/png.py). Not changed: the reference decode on the p side only, and the CM levels' decoupling split between the rails (which passes 40 to 50 % of vdda ripple above the followers' bandwidth); neither was simulated here |

## Review of the model, the logic, the flow and the power-up (R25 to R29)

| finding | state | what covers it |
|---|---|---|
| R25 the first conversion after power-up is unguarded | repaired | the wake is 12 clocks (rtl/sequencer.sv), sized from bias_start's settling times at the slowest corner (3.56 us after the supply ramp at slow, 4.49 us with ibias 20 % low, against 6.5 us to the wake's end in the benches); rows vcm_start_hi and vcm_start_lo read at the end of that wake (7.5 us from the ramp's start) and met at every corner; the offset row reads the product's first conversion after it (time term -0.39 uV at tt, -0.59 uV at cold; R8's +100 uV reads 99.77 uV); the datasheet's rst_n row states the power-up condition (the supplies and ibias in range before rst_n rises, as every bench here releases it 0.6 us after them); logic bench, `tests/test_sequencer.py`, bench seq_cosim (wake_clocks 12, cmrst falling 8 clocks before busy, a run by hand) |
| R26 the time term attributed on a front end that is not the chip's | open | the term's cause was found and removed on the deck as it is (R19 above); the attribution runs with int2, the summer and the comparator wired as in the chip are not made, and the deck's loads are as before (front end: bias, ota, int1_sc, 0.45 pF of MIM a side) |
| R27 the datasheet states an earlier design as signed off | repaired | docs/datasheet.md: results and the model's parameters from the whole run of f946741 (its curves too, `make datasheet-plots`; the same figures as the run of aa66750 before it), a table of what is not met or not simulated (with the stop at fast, -0.4 V), the duty sentence, the code step (496 uV at M = 64, 7.6 uV at M = 512) |
| R28 two model parameters are not the measurements they are printed as | open | not changed in this cut |
| R29 lesser points | open | not changed in this cut |

