# tempbridge datasheet

Incremental second-order delta-sigma ADC for bridge sensors, IHP SG13G2. Each figure below names the run that made
it and whether it comes from the model, the schematic or the extracted layout. ota and int1_sc (the first
integrator's OTA, its capacitor array and its cross-over switches) are drawn; "extracted front end" means those two
cells from their extracted layouts (capacitance only) with every other block from its schematic and estimated wire
loads. The IP is signed off only where `signoff run` ends SIGNOFF PASS; what is not met is in signoff/pending.

## What it is

A differential bridge voltage of ±400 mV is converted to a 20-bit signed code in two halves of M clocks at 2 MHz.
The loop is the reset-per-conversion CIFF modulator of Márkus, Silva and Temes ("Theory and Applications of
Incremental Delta-Sigma Converters", section III) with two delaying switched-capacitor integrators, a passive
feedforward summer and a StrongARM comparator; the filter is a second-order cascade of integrators. Half B crosses
the input over ahead of the loop and complements the decisions, so every offset after the cross-over cancels in the
sum of the halves.

    Vin = Vref * code / (M*(M-1))          Vref = 1.0 V differential
    code = 2*(acc2(A) + acc2(B)) - M*(M-1)  over = |code| > 0.4*M*(M-1)

| mode | long | M a half | clocks, wake excluded | conversion time | input step between adjacent codes (codes are even) | ideal max error |
|---|---|---|---|---|---|---|
| short | 0 | 64 | 133 (2 + 64 + 2 + 64 + 1) | 66.5 us | 496 uV | 0.94 mV |
| full (13 bits) | 1 | 512 | 1029 (2 + 512 + 2 + 512 + 1) | 514.5 us (1.94 kS/s) | 7.6 uV | 11 uV |

## Pins

Analog macro (cells/tempbridge.spice, sg13_hv devices):

| pin | dir | level | function |
|---|---|---|---|
| inp, inn | in | ±400 mV differential, CM vdda/2 ± 150 mV | bridge input; tested through 2.5 kOhm a leg |
| refp, refn | in | 1.0 V differential about vdda/2 ± 50 mV | reference; tested through 100 Ohm with 20 pF at the pins |
| ibias | in | 10 uA ± 20 % into the pin | bias current, drawn from vdda |
| clk | in | 2 MHz, 1.2 V; duty 45 to 55 % | converter clock; the benches run 50 %, clkgen_t reads the strobe's margin at 45 %, settle was run at 55 % outside CI; the first integrator's p1 side at 45 % is not simulated |
| pol, rst, cmrst | in | 1.2 V | from the logic |
| dl | out | 1.2 V | the comparator's decision, to the logic's b |
| vdda, vss | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply (level shifters, down-shifter) |

Logic (rtl/tempbridge_logic.sv: rtl/sequencer.sv and rtl/coi_filter.sv, sg13g2 standard cells on vddd):

| pin | dir | function |
|---|---|---|
| clk | in | the same 2 MHz clock |
| rst_n | in | asynchronous reset, synchronous release. Hold it low until vdda, vddd and ibias are in range (every bench here releases it 0.6 us after they are); its release starts a 12-clock wake (busy = 1, 6 us): the OTAs' CMFB capacitors are recharged in its first 4 clocks and the CM loops settle in the other 8, and the bias cell's CM levels come within 20 mV from either rail in 3.6 us at worst. A start is taken only after the wake |
| start | in | sampled on a rising clk edge while busy = 0 starts a conversion; ignored while busy = 1 |
| long | in | 0: M = 64, 1: M = 512; latched with the start, so a change while busy has no effect |
| b | in | dl of the analog macro |
| rst, pol, cmrst | out | to the analog macro |
| busy | out | 1 in the wake and through a conversion |
| done | out | 1 for the clock after half B's last clock |
| code[19:0], over, valid | out | the result; valid rises one clock after done and falls when the next conversion's half A has run one clock; code and over hold until then |

## Results

All from the whole sign-off run of f946741 (`bash .ci/run` on a clean clone with an empty HOME, 93 minutes on 8
cores; SIGNOFF PASS for signoff/tempbridge.toml, signoff/ota.toml and signoff/int1_sc.toml, the three planted faults
caught); the run of aa66750 before it, with the same circuits, printed the same figures. Corners: tt (3.3 V, 27 C), slow (ss, 3.0 V, 125 C), cold
(ss, 3.0 V, -40 C), fast (ff, 3.6 V, -40 C); worst over the corners unless named. signoff writes "on the schematic"
for every run with a schematic cell in it, which is every transistor run here.

| figure | limit | value | source |
|---|---|---|---|
| conversion error, 128 clocks, -0.32, 0, +0.32 V | 3 mV tt, 4 mV every corner | 0.0595 mV (codes ±1290 and 0 at every corner) | transistors, extracted front end |
| supply power during conversion, bias included | 600 uW at tt | 456.9 uW at tt (390.1 slow, 409.9 cold, 537.4 fast) | transistors, extracted front end |
| cancelled input offset, \|mean\| + 3 sigma of 16 mismatch draws | ±100 uV (stretch ±50) | 1.55 uV at fast (mean +1.29, sigma 0.09); tt +0.24, slow -0.48, cold -0.55 | transistors, extracted front end |
| offset of one polarity state, mean ± 3 sigma | printed | -7.91 to +5.38 mV | transistors, extracted front end |
| phase margin, OTA1 / OTA2 differential | 55 deg | 84.4 / 81.0 deg (fast) | transistors, extracted front end |
| phase margin, OTA1 / OTA2 common mode | 55 deg | 90.9 / 87.9 deg (fast) | transistors, extracted front end |
| phase margin, vcmi / vcmo / vcmc buffers, worst of p1, p2 and reset | 55 deg | 60.0 / 88.5 / 88.0 deg (fast) | transistors, schematic bias cell |
| CM levels' error at the end of the wake, started at vdda / vss | 20 mV | 2.83 / 2.15 mV (slow) | transistors, schematic bias cell |
| first integrator's error 200 ns into phase 2, largest step | 0.05 % at slow and cold | 0.0075 % (slow) | transistors, extracted front end |
| strobe margin: comparator resolved to p1e's fall, clk duty 45 % | 20 ns | 64.6 ns (slow); 77.2 cold, 97.8 tt, 124.3 fast | transistors, schematic clkgen and comparator |
| input-referred noise, 1024-clock conversion | 30 uVrms (stretch) | 9.89 uVrms at slow (8.37 tt, 7.12 cold, 7.24 fast): an estimate from .noise, since ngspice has no periodic noise analysis and its devices are silent in transient | transistors, extracted front end |
| INL, 1024 clocks, 401 inputs over ±400 mV, fit line, 13-bit LSB (97.7 uV) | ±2 LSB | 0.105 LSB at cold (0.100 tt, 0.091 slow, 0.096 fast); the model at its ideal defaults over the same inputs reads 0.113 (a run of model_tb by hand), so the figure is the conversions' own quantization | model, parameters from block runs of the extracted front end |
| model against transistors, 128-clock conversion | 3 mV | 0.496 mV at slow, ±0.32 V (model ±1292, transistors ±1290); 0 at tt, cold and fast and at 0 V | model and transistors |
| logic bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | RTL in Icarus |
| routed logic: worst setup / hold slack, slow and fast, 5 % derate; violations | ≥ 0 / ≥ 0; 0 | 198.95 ns / 0.114 ns; 0 violations | OpenROAD flow |

Not met, or not simulated (signoff/pending and the design notes):

| item | state |
|---|---|
| the first integrator's p1 side at 45 % clock duty | not simulated; settle reads p2 only (55 % duty, 0.0075 % at slow, a run outside CI) |
| the whole `.ci/run` in 45 minutes (review R17) | not met: 93 minutes on 8 cores in the run above |
| conversions at inputs other than -0.32, 0, +0.32 V on transistors | not in CI; the model's INL covers ±400 mV. Runs outside CI at -0.4, -0.2, 0.1, 0.25 and 0.4 V at tt, cold and fast: 14 of 15 converted within 0.5 mV; at fast, -0.4 V, the simulator stopped at a comparator strobe (Newton iterates off the rails; not a circuit failure shown, and not a conversion shown either: docs/design-notes.md, section Whole chip) |
| the over-range behaviour beyond ±400 mV on transistors | not simulated |
| the input and reference CM extremes and ibias ±20 % | a run outside CI (docs/crossings.md), on cells of an earlier commit |
| supply ripple, and conversions with mismatch on transistors | not simulated |
| vdda ramps shorter or longer than the benches' 1 us | not simulated; at cold the comparator's latch iterates far off the rails during the ramp and comes back (docs/design-notes.md, section Whole chip) |

The model's parameters at each corner, from the block runs of python/tempbridge/blockruns.py at that corner on the
extracted front end (bench model of the same run; `tools/datasheet_plots.py --params` prints this table from its
logs). c1 and c2 are charge transfers a clock, a1, a2 and ksum the summer's weights and gain, a_ota the OTAs' DC
gains in their integrators, xsw the differential swing where each OTA's gain has halved (V), vos1 and vos2 each
integrator's offset a clock referred to its input, vos_cmp the comparator's trip point as the block run's search
resolves it (its half-step, about 2.9 uV, sets the figure: review R28, open):

| parameter | tt | slow | cold | fast |
|---|---|---|---|---|
| c1 | 0.39781 | 0.3977 | 0.39798 | 0.39778 |
| c2 | 0.62442 | 0.62435 | 0.62428 | 0.6245 |
| a1 | 4.9937 | 4.9963 | 4.9913 | 4.9897 |
| a2 | 3.9956 | 3.9973 | 3.9932 | 3.9926 |
| ksum | 0.19166 | 0.19217 | 0.1924 | 0.19102 |
| a_ota1 | 1808.6 | 1199.7 | 1756.2 | 2429.1 |
| a_ota2 | 3237.5 | 2848.4 | 3058.9 | 3531.8 |
| xsw1 | 1.9447 | 1.5793 | 1.8005 | 2.2266 |
| xsw2 | 1.9038 | 1.5396 | 1.7642 | 2.1852 |
| vos1_uv | 263.15 | 42.288 | 334.13 | 391.19 |
| vos2_uv | -112.17 | -168.39 | -94.165 | -143.42 |
| vos_cmp_uv | -2.9245 | 2.9322 | 2.9357 | 2.9148 |
| inl_lsb | 0.1004 | 0.0913 | 0.1048 | 0.096 |

## Curves

![INL of the model](inl.png)

![Conversion error at each corner](conv-error.png)

![Offset of each mismatch draw](offset-spread.png)

![Layout of the first integrator](layout-int1_sc.png)

The first three are made by `make datasheet-plots` (tools/datasheet_plots.py) from a whole run's folder; the layout
picture by `make layout-png` from the GDS that layout/int1_sc.py draws.

## What changed from the paper, and why

- Offset: the paper (section V-B) suggests correlated double sampling in the first stage, or two conversion cycles
  with the input polarity inverted and the comparator's output complemented, the two output sequences added. This
  design takes the second and resets the loop between the halves: each half is filtered on its own (accumulators
  cleared, two reset clocks), and the halves' second accumulators are added. The reset makes each half an
  independent incremental conversion, so the sum needs no delay line and its error bound is the paper's one-half
  bound. The decision drives the reference switches uncomplemented in both halves and only the input is crossed
  over, ahead of every tap of the loop, so the reference path, both OTAs, the summer and the comparator all sit
  after the cross-over and their offsets cancel. No correlated double sampling: the cancelled offset is tens of
  microvolts without it, and it would add a phase to the first integrator's settling budget.
- Coefficients: the paper's scaling procedure (section III, steps 1 to 5) is run for the 3.3 V swing budget of
  this OTA (about ±0.5 V a side), then rounded to whole 50 fF summer units: c1 = 0.4, c2 = 0.625, a1 = 5, a2 = 4
  (a1*c1 = 2, a2*c1*c2 = 1, NTF = (1 - z^-1)^2). The plan's first cut, c1 = c2 = 0.5 and a1 = a2 = 4, let x1 reach
  0.92 V near 0.4 Vref, over the swing limit (docs/design-notes.md, section Coefficient scaling).
- Filter: the paper (section IV) shows that filters of higher order than the loop, or optimal ones, reach a given
  resolution in fewer clocks. This design keeps the cascade of two integrators, the loop's own order, for its
  one-line decoding and its small logic; 13 bits take 1024 clocks. A fourth-order sinc filter with a third-order
  loop is later work.
- Quantizer: single bit (the paper's section V-D weighs multibit feedback against DAC mismatch); the single-bit
  DAC is the two reference switches, inherently linear.
- Charge injection: the paper (section V-B) asks that floating switches act late so that their charge does not
  depend on the signal; clkgen makes early phases p1e and p2e that open the capacitors' top plates 3 to 7 ns ahead of their bottom plates.
- What the paper does not cover and the design adds: the OTAs' switched-capacitor common-mode feedback recharged
  during the first 4 clocks of a 12-clock wake after reset; common-mode levels from the bias cell through buffers; a sequencer that
  latches the mode and ignores starts while busy.
