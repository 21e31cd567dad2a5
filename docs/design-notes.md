# Design notes

Each design failure met while building tempbridge: what failed, its cause, its fix. Newest last within a block.

## Coefficient scaling (python/tempbridge/scaling.py)

- Failed: the first cut c1 = 0.5 was said to keep |x1| <= 0.87 V; on a 4001-point input grid over
  +-402 mV (the range plus the 2 mV uncancelled offset budget) x1 peaks at 0.92 V, and 0.93 V with the
  20 mV comparator offset budget, over the 0.9 V swing limit (OTA linear to 1.0 V differential at
  3.0 V, less 10%). Cause: an 81- or 801-point sweep of round inputs misses the inputs just under
  0.4 Vref where x1 peaks. Fix: the swing simulation runs 4001 inputs with the comparator offset in
  both signs, and the realised weights are raised until the worst swing meets the limit: c1 = 0.4,
  c2 = 0.625, a1 = 5, a2 = 4 (|x1| <= 0.74 V, |x2| <= 0.70 V).

## Sequencer and its d_cosim run (rtl/sequencer.sv, benches/seq_cosim.sp)

- Failed: in d_cosim the wake lasted 16 clocks and each 2-clock reset one clock, while the same RTL
  in plain Icarus counted right. Cause: an adc_bridge with in_low = 0.4 V < in_high = 0.8 V passes a
  clock edge as 0 -> X -> 1, and Verilog counts both steps as rising edges, so every counter ran
  twice as fast. Fix: the bridge into d_cosim has one threshold, in_low = in_high = 0.6 V
  (mid-rail of 1.08 to 1.32 V); benches/seq_cosim.sp and tempbridge.cosim both use it.

## ota and bias

- OTA reset pinned the outputs to vcmo. Cause: with cmsense held at vbn during rst the OTA's
  common mode is not regulated, so its current imbalance flowed through the reset switches into the
  1.6 MOhm vcmo divider and moved vcmo by hundreds of mV. Fix: rst lifts the sense capacitors off
  the outputs and recharges them to (vcmo, vbn); the outputs are not pinned.
- Supply current of the first cut was 39 uA, not the 56 uA planned. Cause: the sinks' current does
  not come from vdda; only the tail and the two PMOS sources do. Fix: tail 28 uA, branches 12 uA
  (52 uA planned, 56 uA measured at tt), which also lifted the slew from 20 to 33 V/us.
- ota_ac at cold failed its operating point, and later its transient at tt and slow ("timestep too
  small", node vbp1). Cause: the high-gain bench CM path (behavioural source through 1 GH) and the
  bias mirrors started far from their solution. Fix: .nodeset of the bias lines and the OTA nodes;
  transient run first with a 0.5 ns step limit.
- Phase margins first printed as -270 deg. Cause: the continuous phase of a loop gain can start at
  -360 deg. Fix: the margin is wrapped into (-180, 180].

## clkgen (non-overlapping clock generator)

- The first netlist gave p1 and p2 as short pulses in the wrong half of the clock. Cause: the RC
  delay cell had an input inverter, the detector inverter and an output inverter, three inversions,
  so the non-overlap feedback and the late-phase OR took the complement of what they needed.
  Fix: the resistor is driven straight from the input node (a gate output), leaving two inversions.
- The operating point failed at -40 C (gmin and source stepping both failed, "timestep too small"
  at the bench's kit buffer); the two shifters, the SR latch and the non-overlap pair are bistable.
  Fix: the bench ramps vdda and vddd from 0 in 10 ns, so the operating point is the trivial one and
  every latch settles from its inputs. Edges are then read after a fixed time (td) rather than by
  count, since the ramp itself makes edges.
- The strobe delay came out at 217 ns at typical against 190 ns planned. Cause: the 1.3 mm rppd
  adds about 50 fF of its own to substrate, distributed along it. Fix: rppd shortened to 1115 um a
  stage. (Those were the old two-stage strobe's figures, 165 ns at fast to 221 ns at slow after clk.)
- The strobe's margin (review R20). Today's single RC stage on vdda (rppd 0.5 x 1115 um, cmim 0.25 pF) puts pc's
  rise 99.7 (fast), 125.7 (tt), 146.4 (cold) and 157.9 ns (slow) after clk (clkgen_t, schematic, duty 0.5). pc
  rises a fixed delay after p1e rises and p1e falls with clk, so the clock's high time cuts straight into the
  time the comparator has before p1e opens the sampling switches: with a 45 % clock (the architecture's lower
  end) p1e falls 225.7 to 226.5 ns after clk, 68.6 ns after pc's rise at slow. Less the comparator's decision
  (3.85 ns at slow, read in the same run on clkgen_t's own comparator at its trip point +-150 uV, as comparator_t
  reads it: 3.905 ns there) the margin is 64.8 ns at slow, 77.4 at cold, 97.9 at tt and 124.4 at fast (row
  strobe_margin, 20 ns; `signoff sim ... clkgen_t --at duty=0.45` at each corner). At 55 % duty at slow it is
  114.8 ns and the non-overlap gaps are unchanged (8.7 and 9.0 ns).
- Failed: clkgen_t's trip-point search (successive approximation on the strobe's comparator) failed its operating
  point ('singular matrix' at the search's memory node; ngspice fell back to a transient start). Cause: the
  search's ideal 1 pF memory capacitor had no DC path. Fix: 1 TOhm across it (1 s time constant, 0.2 uV lost
  over the run).
- At the other end of the duty range the phases shorten: at 55 % duty at slow p2e is 210.2 ns wide and p2
  215.2 ns (240 ns at 50 %), and at 45 % p1 is 215 ns (p1e 210 ns): under the architecture's Timing budget of
  215 ns from the reference-switch edge to p2e. The settle deck takes the duty as a parameter (see Settle bench
  for its run at 55 %).

## comparator (StrongARM)

- The trip point sat at +20 mV with no mismatch, and at the opposite sign after the other
  decision. Cause: the NAND SR latch hung straight on o1/o2; the NAND whose output would move
  loads its input with its Miller capacitance, so the side that must flip is slower: hysteresis
  toward the previous decision. Fix: a minimum inverter on each of o1/o2 (same load whatever the
  latch holds), a second one to keep the NAND's active-low sense.
- Offset sigma 5.2 mV over 8 samples (3 sigma ~16 mV of the 20 mV budget) with an 8u/1u input
  pair and 2u/1u latch NMOS. Cause: pair alone 3.5 mV; the latch devices add ~3 mV rms. A first
  fix (pair 12u/1u, latch NMOS 3u/1.2u, latch PMOS L 1u) failed: at slow, 100 uV past the trip
  point, d rose and fell back within the strobe and db never fell, and the nominal trip point moved
  to -1.2 mV. Cause not yet found (the longer, weaker latch NMOS against the larger pair's x-node
  charge is the first suspect). The 8u/1u sizing stays until a resize passes all four corners.
- The bench's offset ramp with a 1 ns time step placed a mismatched comparator's trip point up to
  ~1 mV off (0.1 ns still 0.65 mV off against 50 ps), so the decision-time run at +-100 uV around
  it missed the trip point. Fix: the fine ramp runs at the 50 ps step of the decision-time run.

## Whole chip (cells/tempbridge.spice, benches/conv.py)

- Failed: the conv bench stopped with 'timestep too small' within the first microseconds at every tolerance that
  fits CI (reltol 3e-3 and 1e-3, trap, xtrtol 7), at a node that changed with the netlist's order (ib, inp,
  xbclk.net1). Cause, found this time: the kit's PSP MOS model is an OSDI device with no voltage limiting. When
  a time step spans the onset of a fast edge, a Newton iterate runs away (tens to hundreds of volts on a small
  node; once 1.8e7 V on a level shifter's output); PSP returns NaN there, and ngspice starts every retry of the
  step from the last iterate, so all retries fail down to the minimum step and the first node in order is named.
  How it was found: the PSP model's `eval` was wrapped, for diagnosis only and outside the project, by a
  preloaded library that reported every call with a terminal above 30 V or a non-finite residual, with the
  instance's name; runs of the whole chip and of clkgen alone with that report, 12 us each, at the settings below.
  Fix (simulation): `.options reltol=1e-3 chgtol=1e-17` with gear. chgtol 1e-17 makes the truncation-error control
  resolve the onset of every small node's edge, so no step spans one; in 12 us of the whole chip no iterate went
  above 7 V (it was thousands of times above 30 V before). Tried and not enough: cshunt 1 to 5 fF, gmin 1e-9 (PSP
  ignores it), rshunt, an explicit wire load on every net of clkgen, the comparator and the decode, breakpoints
  every 1 ns after each clock edge, tmax 1 ns (tmax 0.3 ns works but costs as much), reltol 3e-4 with trtol 1
  (works, slower), chgtol 3e-17 to 1e-16 (fewer steps, but iterates again went past 100 V), trap.
- Failed: at those settings the first cut took 106 minutes for one conversion at tt (88 us simulated, 1500 time
  points a clock, 24 ms a point). Cause: the number of time points is set by the clock generator's chain of
  transitions (about 13 points a transition, whatever the edge rate: clkgen alone with its loads takes the same
  1350 points a clock as the whole chip), and every point evaluates all ~350 PSP devices about 4.5 times.
  Fixes, each also a product change: (1) clkgen's strobe no longer runs through two RC stages on vddd, a level
  shifter and two drivers: pc is p1e delayed by one RC stage on vdda that is reset while phase 1 is off (23
  fewer MOS, one transition chain less at each strobe edge); (2) single-stage line drivers sized to the
  lines (40 to 150 fF in the chip) in place of 4u/8u two-stage drivers sized for 0.5 pF (review R18; 16 fewer
  MOS);
  (3) the comparator's tail, precharge devices and output buffers are weaker (decision 2.4 ns at tt, 3.9 ns at
  slow against 20 ns), which also removed the last runaway iterates at its decision; (4) the CM levels' decoupling
  is split between vdda and vss in the divider's ratio, so they follow the power-up (15 mV off after 0.5 us
  instead of settling with a 6 us time constant) and the wake shrinks from 32 clocks to 4 (review R17); (5) the
  bench starts the clock after a 1 us supply ramp. Together: 26 % fewer Newton iterations a clock, 71 us simulated.
- Failed: at those settings conv stopped at fast (ff, 3.6 V, -40 C) at all three inputs (2.6, 3.1 and 6.1 us,
  each about 99 ns after a rising clock edge, where the comparator is strobed) and at cold at -0.32 and +0.32 V
  (9.0 and 9.3 us, 12 ns after a clock edge, where the non-overlap delay trips); tt and slow ran on. Cause: the
  same runaway. Between edges the step grows to its 5 ns limit, and at fast the strobe's onset, at cold the
  delay's trip, then fell inside one step. Fix (simulation): the step is held to 1 ns. Short runs of the whole
  chip from each failing point's netlist ran past the stop with no iterate above 6 V (fast to 3.2, 3.6 and
  6.6 us; cold to 9.5 and 9.8 us); at tt it costs 14 % more Newton iterations (12 us of the whole chip). A 2 ns
  limit still stopped at fast (2.1 us, at the strobe); chgtol 3e-18 stopped during the supply ramp.
- Still over budget: one conversion is far above the 15 minutes a point of review R17 (README, run times).
  Profile of the whole chip at tt (perf, 3.5 us): the PSP model's evaluation takes 51 % of the time and the
  matrix factorisation 12 %; 360 MOS are evaluated 4.5 times a time point, and the clock generator with the
  comparator sets the time points (clkgen and the comparator alone take as many points a clock as the whole
  chip). Tried and not kept: chgtol 1e-16 and 1e-15 with 2 fF on the inner nodes of clkgen's NAND and NOR
  stacks and the comparator's latch (the whole chip stopped at 8.6 and 2.8 us); abstol 1e-9 (no fewer
  iterations, runaway iterates); RC delays reset at once on their idle edge (clkgen alone took 1510 points a
  clock against 1536: the idle edges only moved inside the burst that caused them). Kept: the pol and rst
  lines driven by one inverter from each shifter output (8 fewer MOS).
- Found on the way: the kit's 1.2 V standard cells are not in $SIGNOFF_NETLIST for a command bench; conv.py
  includes the kit's sg13g2_stdcell.spice itself.
- The settle deck's operating point failed with DC supplies ("timestep too small" at the initial point); ramping
  the supplies and sources from 0, as the chip starts, made the initial point the trivial one. Its `.tran` with a
  0.2 ns step also limited the step to 0.2 ns (ngspice's default tmax is the print step): a 3.6 us run took 6.7
  minutes; a 2 ns limit is now given explicitly.

- Failed (this cut: the 12-clock wake and the 2 uA followers): conv at fast, 0 V stopped with 'timestep too small'
  at 70.60 us, 100 ns after a clock edge, where pc rises at fast (`signoff sim ... conv --corner fast --at vin=0`);
  -0.32 and +0.32 V at fast and all three inputs at cold converted. Diagnosis, now in the project: tools/osdiwrap.c,
  a library preloaded into ngspice that wraps the kit's OSDI eval and logs every evaluation with a terminal beyond
  +-10 V (python/tempbridge/runaway.py reads the log). The same run logged eight runaways that came back (26.1 to
  68.1 us, 15 to 136 V) before the one that stopped it (6.6e8 V), every one at a strobe, in the comparator (its
  latch, inverters, SR latch and output buffers) and once in int1_sc's reference decode. A stress deck
  (tools/strobe_stress.py: clkgen with the chip's line loads driving the comparator, 200 strobes at fast, the
  clock's edges moved by up to +-0.5 ns at random so that the strobes meet the time steps at different places)
  logged 19 and 18 clusters with two seeds (up to 3.4e4 V), all 99.3 to 100.8 ns after the clock edge: during pc's
  rise, before the decision. Cause: pc, the line from clkgen to the comparator's tail and precharge gates, had no
  wire load, while its complement pcb, which the StrongARM does not use, carried the route's 10 fF; pc's inverter
  switched a bare line (the trap of the Whole chip notes above: an edge much faster than its line needs). Fix: the
  route's 10 fF on pc as well (cells/clkgen.spice). Stress deck: 0 and 0 clusters with the two seeds (0 with 20
  and 40 fF), 379158 time points against 381160. Also tried on it: a 0.7 ns step limit (0 clusters, 10 % more
  points), 0.5 ns (0, 24 % more), trtol 3 (0, 30 % more), the pc inverter at half width with no wire load (4
  clusters, up to 5.4e4 V); on the deck's first form, without the line loads and with an exact 2 MHz clock, 2 fF
  on each comparator net without a wire load and the latch devices at twice their length each left 30 clusters
  in 31 strobes. strobe_margin moved by -0.2 ns (64.57 ns at slow, clkgen_t at each corner at 45 % duty).
  Whole chip with the fix (`signoff sim ... conv --corner fast --at vin=V` with the wrapper): -0.32, 0 and +0.32 V
  converted (codes -1290, 0, +1290, decode_diff 0, agree_mv 0); each logged at most one runaway, at a strobe, and
  it came back (-0.32 V: 26.10 us, 4209 V; 0 V: 57.10 us, 129 V; +0.32 V: none), against eight and the stop at
  0 V before. So the fix makes a stop rarer and does not remove the hazard; what does is not found yet.
  Left: at cold, during the supply ramp (0.39 us, vdda about 1.2 V), the comparator's SR latch and down-shifter take
  iterates to 596 V and back (first10 at cold with the wrapper), a hazard at which no run has stopped yet.
- Failed (five inputs that no row uses, -0.4, -0.2, 0.1, 0.25 and 0.4 V at tt, cold and fast, each the conv deck of
  the whole run of aa66750 with only vin changed, under the wrapper at 10 V, at the lowest priority beside other
  runs): fast at -0.4 V stopped with 'timestep too small' at 10.60 us, 100 ns after a rising clock edge, where pc
  rises at fast. The first iterate beyond 10 V: the isolation inverter's output s1 at -27.9 V with its input, the
  StrongARM's precharged output o1, at 6.3 V; then s1b and the NAND latch (la, dn) in the same step, and the
  runaway spread through the summer, both integrators, clkgen and the bias cell (575,726 evaluations out of
  bounds, up to 8.1e7 V). Cause: the runaway of the earlier stops at fast, at the strobe's onset, here with the
  largest input the loop takes (the summer's output far from zero, a fast decision). Short runs of the same deck
  to 11.2 us (deterministic: the copy stopped at the same time): with 2 fF (1 fF on la and lb) on each comparator
  net that carries no wire load (s1b, s2b, la, lb, dm, dbm, dlb) it ran past 10.6 us, but an iterate reached 10.95 V
  on o1 at 9.60 us and came back; with pc's inverter at half width (N 0.5u / P 1u) it ran with no iterate beyond
  10 V, but that change does not slow pc's edge (its rise is 2.0 ns at 10-90 % either way, set by the detector
  before it; pc crossed vdda/2 0.55 ns earlier, from the detector's lighter load), so it only moved where the
  steps fall: one run that ends proves nothing here. Not fixed in this cut: signoff/pending, conv_stop_fast. The
  other fourteen (the same decks, started again at the lowest priority beside the whole run of f946741, whose
  circuits are those of aa66750) all converted: the RTL filter's codes -1612, -806, +402/+404, +1006/+1008,
  +1612/+1614 at -0.4, -0.2, 0.1, 0.25 and 0.4 V, |error| 0 to 0.496 mV (tt 0 to 0.298, cold 0.099 to 0.496, fast
  0 to 0.298), 2,242 to 2,431 s of CPU each with the wrapper. Iterates beyond 10 V that came back: none at tt; at
  cold only the supply ramp's (0.1 V: 10.7 V at 0.39 us, in the comparator's output buffer); at fast five, each at
  a strobe (100 ns after a clock edge) in the comparator's isolation inverters, NAND latch, output buffer or
  down-shifter: -0.2 V 81 V at 2.10 us, 0.25 V 17.9 V at 61.60 us and 64.9 V at 71.60 us, 0.4 V 161 V at 25.60 us
  and 129 V at 66.60 us; 0.1 V none. So the hazard at fast's strobe remains at every input, and it ends a run only
  where the steps happen to fall.
- Failed (the CPU cut): conv's 1 ns step limit held only near the edges (from 3 ns before each clock edge to 200 ns
  after a rise and 50 ns after a fall, through a bench-only limiter of two 1 pF capacitors driven by a gated
  97 MHz sine and cosine, with a 10 ns limit between) took 1 % more Newton iterations over first10's 14.3 us at tt:
  the quiet 200 ns of a clock fell from 197 points to about 50, but 28 % more steps were rejected. Cause: a clock's
  cost is its edges (about 1000 of 1450 accepted points in the 50 ns after clk's two edges and at the strobe:
  clkgen's chain, the comparator), not the limit between them; and the steps that grow between the edges are
  rejected as they meet the next edge. Not kept (docs/attempts/ci_time.md, attempt 4). The same 10 ns limit on the
  offset deck stopped at tt and cold (9.25 us, node p1, no iterate beyond 10 V) and moved vos_cancelled_uv at fast
  by 2 uV (attempt 5).

## Settle bench (benches/settle.sp)

- Failed: at cold (ss, 3.0 V, -40 C) the deck stopped with 'timestep too small' at node clkb (the kit buffer that
  drives copy B's clock) 1.76 us in, during the reset clocks; slow ran (0.00029 %, window 255 ns). Cause: not
  found then. Cause, found with the whole chip (section Whole chip): the PSP runaway over a large step. Fix: the
  deck runs at `reltol=1e-3 chgtol=1e-17` with a 2 ns step limit, as conv does; cold then read 0.00023 % with a
  237 ns window (`signoff sim ... settle --corner cold`, this cut's cells).
- Failed (review R13): the window was read where the edges cross 0 V (the threshold was taken from vdda at
  t = 0, during the ramp), so it printed 255 ns, longer than a half clock less the non-overlap can be; and d was
  a fixed source. Fix: thresholds at {vdd}/2; both copies now carry the summer and the comparator, whose own
  decision (strobed by pc) closes the reference switch; the largest step (u = +400 mV, d = 0 in the second
  clock, +0.56 V) is checked, and a window outside 150 to 245 ns fails the run. slow: 235 ns, cold: 237 ns.
- The clock's duty (review R20; architecture, Timing: 45 to 55 %). At 55 % p2e is 210 ns wide at slow (clkgen_t),
  less than the Timing budget of 215 ns from the reference-switch edge to p2e, so the deck takes the duty as a
  parameter (clk's falls at duty x 500 ns into each period). At 55 % (`signoff sim ... settle --at duty=0.55`,
  front end extracted, the bias cell with the buffered vcmo and vcmc): slow 0.0075 % with a 206.7 ns window, cold
  0.0022 % with 209.4 ns (row settle: 0.05 %; at 50 % the last whole run read 0.0076 % at slow). The row itself runs
  at 50 %; these two runs are not in CI. The p1 side at 45 % (p1 215 ns, p1e 210 ns at slow) was not simulated.

## Noise estimate (benches/noise.py, python/tempbridge/coinoise.py)

- Failed (review R14): the first estimate used c1 = 0.5 against the cells' 0.4, probed x1 in p2, weighted flicker
  noise from 1 kHz up as white, and held rst high (CM loop open). Fix: c1 from the scaling module (checked against
  int1_sc's unit counts); the spectra weighted by the two-half CoI filter, unchopped for the bridge ahead of the
  cross-over and chopped (half B negated) for everything after it; the OTA at rst low with its CM loop closed.
- Failed: probing Ci1's voltage in a held p2 read 1.3 to 1.4 times c1 times the error (the OTA's input capacitance
  takes a share of the charge and never integrates it), and 42.4 uV at slow, where the junction leakage integrating
  on the virtual grounds was counted as new noise every clock. Fix: the probe is the charge p2 moves through Cs1;
  the leakage counts only as each clock's increment, bounded from Ci1's spectrum at 0.1 Hz.
- Failed: an operating point from `.ic` alone moved x1's CM by 0.36 V, because the PSP devices' internal nodes
  start at 0 and draw charge from the floating nodes. Fix: the `.ic` of cm1 and x1 corrected run by run (3 to 5
  runs).
- Found: ngspice's per-device noise totals for the kit's OSDI MOS are meaningless (about 1e5 V) while the circuit
  totals and the resistors' contributions are right; the bench uses only those.
- kT/C is printed (`ktc_uvrms`, the architecture's hand figure) and not added: the .noise integral of p1 already
  holds it (128.4 uV a clock against 2kT/Cs1 = 128.8 uV at tt).
- Result (`signoff sim ... noise --corner C`, schematic, 1024-clock conversion): 8.94 uVrms at tt, 10.45 at slow,
  7.55 at cold, 7.83 at fast; an estimate from .noise.
- Failed (whole run of 9dd52ef, front end extracted, CM levels buffered): at cold the bench printed no figure; the
  held operating point (`.ic` of x1, cm1 and the virtual grounds, no uic) came back with cm1 at 0.93 V and x1p at
  1.12 V against 0.90 and 1.27 V. Cause: from ngspice's own start the DC iteration with those nodes held failed
  (dynamic and true gmin stepping and source stepping all failed), and ngspice then fell back to a transient
  operating point, which takes an `.ic` as a start and does not hold it. Fix: the held run's Newton iteration
  starts from the bench's free operating point (the same deck without `.ic`) through `.nodeset` on every node
  but the held ones; the bench fails if the held run falls back to a transient operating point. Rerun
  (`signoff sim signoff/tempbridge.toml noise --corner C`, front end extracted, at 48c2d32): 7.12 uVrms at cold;
  tt 8.37, slow 9.89 and fast 7.24, each what the whole run of 9dd52ef printed there.

## Layout of ota and int1_sc (layout/ota.py, layout/int1_sc.py)

- Failed: LVS refused both schematics: the estimated wire loads cw* are ideal capacitors, which no layout can
  match. Fix: the cells lose their wire loads once drawn (the extracted netlist carries the real ones); until then
  the layout scripts wrote each netlist less its cw* lines beside the GDS.
- Failed: the first ota extraction left the PMOS halves of the CMFB switches unconnected (46 nets against 30).
  Cause: each row's tracks were drawn before the PMOS were placed. Fix: every device is placed before any track,
  and the script refuses a row with an unwired terminal.
- Failed: the ota_ugf operating point was wrong at fast (ngspice's transient fallback left the outputs at 0.53 V
  against vcmo 1.53 V: 63.6 dB of DC gain instead of 67.7 dB) and failed at cold. Cause: the bench's 1 GOhm and
  1 GH DC paths do not settle in that transient. Fix: itl1 1000, gminsteps 50, rshunt 1e13: every corner converges
  without the fallback.
- Failed: unequal coupling in the ota's trunk channel (fp 4.1 fF to outn, fn 0.13 fF to outp; sap-san 16 fF,
  rpa-rpb 13 fF, 26 % of Cr). Cause: signal trunks at minimum spacing in an arbitrary order, plate tracks 0.5 um
  apart. Fix: trunks ordered so that each signal pair has mirrored neighbours with quiet lines between, 1.2 um
  between signal trunks, plate tracks 1.5 um apart: fn and fp carry 16.4 and 16.1 fF, fp-outn 0.41 fF against
  fn-outp 0.15 fF, rpa-rpb 3.7 fF, sap-san 0.45 fF. Left: the sense plates carry 34 fF (sap) and 27 fF (san) of
  wiring, the channel being on one side.
- Failed: int1_sc broke DRC rule NW.e1 (NWell enclosing the well ties by 0.6 um against 0.62). Fix: 1.0 um.
- Failed: int1_sc's c1 came out 6 % low (0.374 and 0.376). Cause: the Metal4 tracks under the array were packed in
  net order, so top-plate tracks ran beside bottom-plate tracks (bp-x1p 77 fF, vgp-bp 89 fF, vgp-x1p 43 fF). A
  first fix (vss shields) gave c1 0.3986 but left the sides unequal (bp 87 fF against bn 22 fF to vss) and ap-x1p at
  83 fF, which moved int1_sign_dd to +5.3 mV at tt. Fix: 15 track positions a row, vss between every pair of plate
  tracks, the n side's order mirroring the p side's: c1 0.398 on both sides, plate loads within 7 %, ap-x1p 7.8 fF,
  int1_sign_dd 7 uV at tt. The planted layout fault (tests/faults/int1_sc_unshielded_tracks.patch) puts the tracks
  back without shields; row c1p catches it (0.370 to 0.375 against 0.39 to 0.41).
- Second moments (review R24), left unbalanced on purpose. The ota's sink strip (d A B C D D C B A d) has every
  device's centroid at the strip's middle, so a linear gradient moves fn's sinks (A, B) and fp's (C, D) alike; a
  curved one does not, since fn's fingers sit at the ends (second moment 118 pitch squared) and fp's in the middle
  (86). In int1_sc the four groups share their centroid, but Sn (Cs1n) has units beside the dummy ring where Sp
  (Cs1p) has none, so an edge effect of the ring reaches Cs1n more. Both mismatches lie after the cross-over: the
  sinks' difference is part of OTA1's input offset, and Cs1p against Cs1n turns the input's common mode into a
  differential charge that is the same in both polarity states (up and un carry the same common mode in either
  state). Each is therefore a static error of the integrator, which the two-half polarity swap cancels like the
  rest of the uncancelled offset (vos_uncancelled_uv, -7868 uV at 3 sigma at tt, extracted, whole run of a82b33b;
  the cancelled figure at the same run: -21.8 uV at cold). Balancing the second moments would cost a longer sink
  strip or a ring-symmetric array re-plan with its wiring, for a term the swap already removes; not done. What the
  swap does not cancel is anything that changes between the two halves (see the offset notes).
- Figures (`signoff run signoff/ota.toml` and `signoff run signoff/int1_sc.toml` on the branch that drew them,
  extracted, SIGNOFF PASS): ota_ugf 22.27 MHz at tt, 15.89 at slow, 24.13 at cold, 29.62 at fast (schematic less
  its wire loads: 22.69, 16.21, 24.58, 30.14); c1p 0.39826 to 0.39857, c1n 0.39803 to 0.39838 over the corners.

## Reset with its common mode regulated (review R15, R18)

- Failed (review R15): in reset the OTAs' common mode was not regulated. rst lifted the CMFB sense plates off the
  outputs and held cmsense at vbn, so the outputs and OTA1's virtual grounds rose until the input pair's tail
  reached triode: ota1_start read 0.90 V above vcmo at tt, and in the whole chip OTA1's input CM was 2.48 V at the
  end of reset A, above the pair's range, with vcmo lifted 0.56 V by the charge the integrators carried into vcmi
  each clock. The start-up decks read the same value from both rails, because the two copies shared a bias and
  every reset rebuilt their state. Cause: the CMFB's recharge (R10) was on the integrators' reset line. Fix: the
  recharge has its own line: the sequencer's cmrst (high while rst_n is low and through the wake), shifted in
  clkgen and gated into the non-overlap gaps (cmrsth = cmrst AND NOT p1 AND NOT p2, pulses of 5.4 to 9.3 ns over
  the corners), where no switch of the integrators or the summer samples the outputs. A plain wake line was tried
  first: it left the outputs about 1 V high through the wake and moved vcmo by +0.27 V (ota1_start, tt) against
  +0.14 V gated. Result (`signoff sim`, schematic): OTA1's input CM at the end of reset 1.46 V at cold against its
  pair's 1.9 V top (row ota1_vicm_rst); the cancelled offset at tt 0.84 uV on the row's statistic (5.3 uV before,
  same seeds); in the whole chip's first 11 us at tt the OTAs' output CM at the end of reset A is +39 and +12 mV
  from vcmo and x1 over half A's first eleven clocks is as before.
- Left open here, mended since: the divider's taps were not settled at the end of reset A after a power-up (vcmo
  1.584 V against 1.397 V, relaxing with about 9 us through half A): section Common-mode levels after power-up.
  ota1_start_hi read 98.9 mV at fast against its 100 mV row, most of it the CMFB's own offset (cmctl1 0.845 V
  against vbn1 0.810 V at tt); on the extracted ota with cmsense shielded from p1 it reads 79.1 mV at fast
  (section Front end simulated extracted).
- Failed (R18): offset, int1_sign, ota1_start and ota2_start found their operating point only by ngspice's
  transient fallback. Fix: they start from a supply ramp, as conv does; their logs show no fallback. A 1 ns pol edge
  in the offset deck then stopped one mismatch sample (the PSP runaway of section Whole chip): that edge is 5 ns.
  The offset known answer of R8 still holds: +100 uV planted read 99.32 to 100.28 uV over 16 samples at tt.
- Found: the sequencer in d_cosim has unknown outputs until the first clock edge, because rst_n is low from t = 0
  and Icarus sees no falling edge; in conv, rst and cmrst are therefore not high during the supply ramp as a
  power-on reset would make them. Not changed yet.
- Failed: the ota's finger counts set to the drawing's (ng 2 on the folding sinks, 6 on the PMOS sources; the
  drawing needs them for its common centroid) moved the whole run of 2cf9ddf to SIGNOFF FAIL: ota1_start_hi read
  100.43 mV at fast against 100 (98.93 mV before), and 3 of the offset bench's 64 mismatch samples stopped with
  'timestep too small' 1 ns after a phase edge (tt sample 9, slow 4, fast 5). Cause: the finger counts move the
  junction geometry, so every mismatch draw and the CMFB's own offset move; the start-up row's margin at fast was
  only 1.1 mV, and the offset deck from a supply ramp meets the PSP runaway (section Whole chip) in some samples.
  Tried: chgtol 1e-17 in the offset deck, as in conv: all 64 samples then stopped at the first phase edges (1.5 to
  2.5 us). Fix for now: the ota's finger counts as before (the drawing matches them in total width, which is what
  LVS compares); the schematic's finger counts, the CMFB's offset and a start-up row with margin are open.
- Still failing: with the ota's finger counts as before, the offset deck's 64 samples (all corners) ran but one:
  slow sample 4 stopped 1 ns after the phase edge at 7.25 us. The row offset is on signoff/pending until the deck
  from a supply ramp runs every sample (the other 63: cancelled -0.75 to +0.73 uV).

## Front end simulated extracted (signoff/tempbridge.toml, layout/reduce.py)

- Failed: with the drawn ota and int1_sc in the main configuration, a conversion point took 35 % longer (290 s
  against 214 s for the first 11 us at tt), which would have taken the whole run past CI's limit. Cause: Magic
  extracts every finger of a drawn device as its own MOS (the ota: 80 against the schematic's 38), and each costs a
  PSP evaluation at every Newton iteration. Fix: layout/reduce.py joins the fingers of each drawn device (the same
  gate, bulk, w, l and pair of source and drain nets) into one instance with m = their count, their junction areas
  and perimeters kept per net, every extracted capacitor kept; the kit's subcircuit scales the mismatch draw by
  1/sqrt(m w l), the spread of the mean of m fingers. signoff checks the reduced netlist against the schematic and
  Magic's capacitance (its `extracted` key). int1_sc stays as Magic gives it (60 MOS against 52 groups: each switch
  and MIM unit draws its own mismatch). First10 at tt (`signoff sim`, load of about 4 to 6 on 8 cores): 3 min 49 s
  extracted, 3 min 26 s schematic.
- Failed: on the extracted ota, ota1_start_hi read 102.0 mV at tt against its 100 mV row (71.6 mV on the schematic)
  and the output CM settled 134 mV above vcmo (84 mV on the schematic). Cause: in the bands of the CMFB switches
  xsrpsn and xsrnsn the source's Metal2 track runs beside the gate's bar; with cmsense as the source, the p1 track
  coupled 3.0 fF to cmsense, which floats through p2 on the sense capacitors alone, so each p1 edge left its charge
  there and the CM loop moved the outputs to cancel it. Fix: cmsense is the drain of both switches (its track one
  further off, the refresh plate rpb between): 0.30 fF to p1; ota1_start_hi 50.0 mV at tt and 79.1 mV at fast
  (98.9 mV on the schematic before), ota2_start_hi 25.5 mV at tt (`signoff sim`, extracted front end).
- Failed: the offset deck's slow sample 4 stopped at 7.25 us, 1 ns after a p2 edge, at every setting tried in a
  copy of that run (step limit 0.5 ns, itl4 50; maxord 1 ran but took 5 min 21 s against 1 min 12 s). Fix: the
  deck's phase sources have 2 ns edges (the same end times of each phase, so the same non-overlap gaps) in place
  of 1 ns; that sample then ran (cancelled -0.45 uV) in 1 min 12 s. clkgen's lines switch in about 0.4 ns; the deck
  stands for them with an ideal source either way.

## Common-mode levels after power-up (cells/bias.spice; review R15, R17)

- Failed: in the whole chip from a supply ramp, the bias cell's levels were not at their string ratios at the end
  of reset A, and relaxed through half A (signoff/pending, divider_cm). New figure vcm_wake_mv (conv and first10,
  python/tempbridge/cmwake.py): each of vcmc, vcmo and vcmi less its string ratio times vdda, averaged over the
  last clock of reset A; the largest |error|. first10 at tt on the cell as it was: vcmi +194.3, vcmo +183.5,
  vcmc +155.6 mV (the conv bench's deck on the previous bias cell, run by hand at tt, schematic).
- Cause 1, a DC load in reset, not a slow start (found with current probes on the three levels in a scratch copy
  of the top, 11 us of the whole chip at tt): while rst is high (wake, idle and reset A: 8 clocks after the
  ramp), the integrators' virtual grounds are shorted to their outputs, at the OTAs' output CM (vcmo plus the
  CMFB's offset), and every clock int1's Cs1 top plates and int2's Cs2 top and bottom plates go between those
  nodes and vcmi: 127 fC a clock from int1 and 194 fC from int2 at tt, 0.64 uA into vcmi (0.75 uA at cold).
  On the string's 394 kOhm at vcmi that is an equilibrium some 180 mV high, which vcmo and vcmc follow through
  the string; the levels sat there, and relaxed only when half A began (in operation the virtual grounds' CM
  settles where those switches carry no net charge).
- Cause 2, found once vcmi alone was buffered (first10: 9.2 mV at tt but 30.4 mV at cold and 18.8 mV at fast):
  in the first clock after the ramp the OTA outputs sit 0.9 to 1.3 V above vcmo, and the CMFB recharge and the
  summer's top plates put up to 0.74 pC on vcmo and 1.4 pC on vcmc, which the string (time constant about 2 us)
  had not cleared 3.5 us later.
- Fix: each level is its string tap through a unity-gain buffer; the taps (vcmct, vcmot, vcmit) only drive gates
  and keep 1 pF split in their ratio, the levels keep their 4 pF split. vcmi: a current-mirror OTA (PMOS pair
  at 1 uA, mirrors 1:8 to the output), 5.5 uA nominal, output resistance 10 kOhm at tt and 15 kOhm at slow, so
  the reset load moves vcmi by 6 to 11 mV. vcmo, vcmc: five-transistor followers at 1 uA, which clear the
  start-up charge at 0.25 V/us. The bias cell draws 31.5 uA at tt instead of 23.0 uA (bias_op), 4.5 to 6.5 uA
  over the architecture's first-cut 25 uA for bias and dividers: about 28 uW more at tt than the 401 uW of the
  last whole run.
- Tried and not kept: a five-transistor buffer for vcmi (output resistance 1/gm of the pair: 23 kOhm at tt and
  31 kOhm at slow with a 4 uA tail, 27 kOhm at slow with 5 uA); a two-stage Miller buffer (0.3 mV at 2 uA),
  which held vcmi 0.6 V low after the ramp: during the ramp the Miller capacitor carried the rising output onto
  the output device's gate while the first stage had no current yet, and the 1 uA pull-up then needed some 4 us
  to recover; the same with a smaller capacitor and a 2 uA tail.
- Result (`signoff sim signoff/tempbridge.toml first10 --corner ...`, schematic, vin = 0.32 V): vcm_wake_mv 6.57
  at tt, 8.59 at slow, 7.13 at cold, 4.79 at fast (row cm_wake: 20 mV; the largest is vcmi each time, +4.8 to
  +8.6 mV, vcmo and vcmc within 3.8 mV); first10_equal 10 at each corner.
- Other benches with the buffers, against the cell without them (`signoff sim`, schematic, the same commands on
  both): bias_op at tt, bias cell 31.5 uA (23.0), the levels after 6 us 1.3186, 1.4004, 1.6480 V (1.3160,
  1.3969, 1.6453), OTA currents and bias lines unchanged; ota1_start at tt 72.3 / 51.5 mV hi / lo (71.7 / 22.7),
  at fast 88.7 / 66.4 mV (98.9 / 28.9), OTA1's input CM at the end of reset 1.475 V at tt (1.593), 1.347 V at
  cold; ota2_start at tt 42.8 / 14.8 mV (50.2 / -13.2), at fast 43.4 / -37.3 mV. Before, each start moved its
  copy's vcmo by up to +135 mV, so both copies' errors were read against a moved level; now they read the
  CMFB's own offset, the same sign from both rails. offset at tt, 16 samples: cancelled -0.39 to +0.43 uV,
  sigma 0.23 uV (-0.52 to +0.58, sigma 0.28), uncancelled sigma 2.3 mV (2.5); the new devices shift every
  mismatch draw, so the samples are not the same draws. conv at tt, +0.32 V: code 1292, err_mv 0.4365 as
  before, power_uw 428.3 (401.1 in the last whole run), vcm_wake_mv 6.57.
- Failed (review R21, bench bias_start): from a level held at either rail, the vcmo and vcmc followers (five
  transistors at 1 uA) were still 712 to 1001 mV off at the end of the wake at tt (5.4 to 6.4 us to come within
  20 mV). Cause: 1 uA slews their 4 pF at 0.25 V/us. Fix: both are copies of the vcmi buffer's circuit
  (current-mirror OTA, 1:8 output, 2 V/us) with 20/2 um pairs; with 40/2 um pairs the tail's start-up swing put
  gate charge into the string's taps and all three levels were still 26 mV off at tt from vss (13 mV with 20/2).
  Result (`signoff sim ... bias_start` at each corner, schematic): vcm_start 9.4 to 16.6 mV (rows vcm_start_hi
  and _lo, 20 mV; the least margin, 3.4 mV, from vss at cold, where the string's own relaxation is the residue);
  margins with the front end's loads (`signoff sim ... stability`, extracted ota and int1_sc): vcmo and vcmc 62.6
  to 70.9 deg, vcmi 60.1 to 69.2 deg (rows pm_vcmo, pm_vcmc, pm_vcmi: 55 deg; the worst at fast, in p2 for vcmi
  and p1 for the others); with the old cell vcmi read the same and the followers 88.7 to 89.2 deg. Cost: the bias
  cell draws 42.0 uA at tt in bias_op (31.5 before), some 35 uW more. first10 at tt: vcm_wake 5.68 mV (6.57
  before), 10 of 10 decisions. Not taken then: a longer wake (the architecture allows up to 32 clocks), wrongly
  thought to cost every conversion's start; the wake follows rst_n alone (review R25), and the 12-clock wake
  below is the fix now in.
- Failed (stability deck): with the new vcmo buffer the operating point of both reset configurations failed gmin
  and source stepping at tt and fast, and ngspice fell back silently to a transient operating point, which with
  the deck's 1 GH CM inductors is no DC solution (OTA1's outputs at 0.6 V instead of 1.43 V; 5 minutes a run
  instead of 1). Cause: the bench-only cmsense expression read vcmo at the buffer's output; why that alone
  defeats the stepping was not found. Fix: it reads the string's tap vcmot (about 2 mV off); no fallback at any
  corner, and the OTA margins are unchanged to four decimals at tt (pm_ota1 84.8753 against 84.8754 deg).
- Failed (whole run of 38413e4, the bias cell with the vcmo and vcmc buffers above): the conversion at fast,
  -0.32 V stopped with 'timestep too small' 23.1 us in (ngspice named node ib; the fault lies elsewhere, see Whole
  chip), about 100 ns after a clock edge, where pc rises at fast: the comparator's strobe beginning inside one
  step, the stop the Whole chip notes record at fast. The other eleven points converted (code +-1290 and 0,
  decode_diff 0, power 484.1 uW at tt). Cause: not diagnosed (the evaluation wrapper is not on this machine); the
  new buffers change the chip's devices and so where the steps fall. Fix, for now: the vcmo and vcmc followers are
  back (cells/bias.spice as before; the stability deck's copy opens their loops at xmo2 and xmc2, the followers'
  inverting gates), so rows vcm_start_hi and vcm_start_lo are unmet again (signoff/pending) until a buffer that
  starts from a rail is shown not to stop the whole chip's transient at every point.
- How the buffers' loops are opened: each buffer's inverting gate is wired to its output inside the cell, so no
  inner net can carry the break. The stability deck holds a copy of the cell, bias_lp, identical but for those
  three gates on ports, and opens each loop there with the deck's Middlebrook lines;
  tests/test_bias_benches.py holds the copy to cells/bias.spice device by device and runs the deck's loop lines
  on two-pole loops of known margin (73.55 against 73.56 deg, 40.27 against 40.25 deg; a flipped sign reads
  -110 deg). What this leaves: signoff sees the copy, not the cell bias, in that deck, so a planted fault in
  cells/bias.spice would reach the stability bench only through that test.

- Fix (review R21, R25): the vcmo and vcmc followers at 2 uA (tails 11/2 um, OTA2's source density; pairs and
  mirrors as before), and a wake of 12 clocks in place of 4 (rtl/sequencer.sv). 2 uA slews the 4 pF at 0.5 V/us:
  from either rail every level is within 20 mV 2.6 to 3.6 us after the supply ramp ends, against 4.8 to 7.1 us at
  1 uA (bias_start, which now prints each level's time, `signoff sim ... bias_start --corner C`, schematic bias
  cell: worst vcmc from vss at slow, 3.56 us; 4.49 us there with ibias 20 % low). The wake ends 6.5 us after the
  ramp in the benches (busy falls 7.5 us from the ramp's start), so the slowest level has 80 % to spare, and rows
  vcm_start_hi and vcm_start_lo, read there, are met: 2.33 / 0.56 mV at tt, 2.83 / 2.15 at slow, 1.97 / 1.89 at
  cold, 2.11 / 1.27 at fast (20 mV). Margins with the front end's loads: vcmo and vcmc 88.0 to 89.0 deg (stability,
  each corner, extracted ota and int1_sc; 88.4 to 89.2 at 1 uA). The bias cell draws 33.7 uA at tt in bias_op
  (31.5 at 1 uA), 6.6 uW more. Why not the current-mirror buffers of 38413e4: they met the rows with a 4-clock
  wake, but cost 35 uW and their whole run stopped at one conversion point; a wake costs nothing per conversion
  (the sequencer goes from done to idle), only 4 us once after rst_n. Why not the 1 uA followers with a longer wake:
  from a rail they need 7.1 us at slow and 8.8 us with ibias 20 % low, a wake of some 20 clocks, and every bench
  that runs the product's timing (conv, first10, offset) simulates each wake clock.

## Offset bench: the offset attributed, a deck that always runs (benches/offset.sp; review R19, R22, R23)

All runs here: `signoff sim signoff/tempbridge.toml offset` (ota and int1_sc extracted, the bias cell with the
buffered vcmo and vcmc), nominal unless samples are named.

- Failed (review R19): the cancelled offset could not be told from elapsed time, since state A always ran first.
  Runs that separate the terms, at the sequencer's shortest timing (wake 4, idle 1, reset 2 clocks):
  the product's order (A then B) reads -5.549 uV at tt and -7.469 uV at cold (vos_a / vos_b -303.28 / -292.18 and
  -165.33 / -150.39 uV); the other order (`--at order=1`) +5.786 and +7.540 uV. So the time term is -5.67 uV at tt
  and -7.50 uV at cold, the polarity term +0.12 and +0.04 uV. A numerical term is small: abstol from 10 pA to 1 nA
  moves the figure by at most 0.35 uV (tt -5.40 to -5.73, cold -7.38 to -8.58 uV with 1 pA), reltol 1e-4 with a
  5 ns limit by -0.37 uV at tt (reltol 1e-6 stopped at cold). Cause: whichever state comes first reads the
  uncancelled offset 11 uV (tt) to 15 uV (cold) more negative, because the CM levels are still relaxing after
  the power-up: at cold the string's taps and the levels are 1.0 mV above their final values when the first state
  starts (clock 7), 0.07 mV at clock 14, within 0.04 mV through the second state; vcmit's excess decays with
  about 1.3 us (2.7 clocks). A later start removes it: `--at wait=8` (eight more idle clocks) reads -0.58 uV at
  cold, `wait=16` -0.15 uV. The -18.5 uV mean of the earlier deck came from a state A that began at clock 4, after
  a 2-clock wake: the same tail three clocks earlier. What was done: the deck now runs the product's own timing
  (before, its wake and reset were the deck's), so the row reads the product's first conversion after power-up,
  time term included: cancelled |mean| + 3 sigma 7.38 uV at tt, 6.39 slow, 9.20 cold, 6.85 fast (16 samples each;
  means -5.47, -4.92, -7.35, -4.63 uV, sigma 0.49 to 0.74 uV), against 100 (row offset) and 50 uV (offset_stretch).
  With the vcmo and vcmc followers back (the final cells) the nominal runs read -5.25 (tt), -5.99 (slow), -8.71
  (cold) and -4.60 uV (fast), and 16 samples -8.39 uV at tt, -7.89 at slow, -11.17 at cold and -7.55 at fast (|mean| + 3 sigma).
  Not done: removing the term in the product. A wake of about 12 clocks (rtl/sequencer.sv; the architecture
  allows up to 32) or taps that settle faster (cells/bias.spice) would; the wake touches the sequencer, its three
  benches, conv's and the start-up decks' timing, and was left for the next cut (signoff/pending,
  offset_time_term). Tried and not kept: the string at twice its current (each rppd unit half as long, 4 uA): the
  time term stayed (nominal cancelled -5.57 uV at tt, -6.71 uV at cold), though bias_start at cold improved to 4.4
  and 6.4 mV; so the taps' own settling is not what relaxes through the first state, and which level or bias
  line does is not found yet.
- The known answer of review R8 at the product's timing: +100 uV planted (`--at vdiff=1e-4`, tt) reads 94.16 uV,
  99.71 uV against the same deck's zero-input run; +200 uV reads 193.87 (199.42) uV, twice the first; with
  `wait=16` +100 uV reads 99.54 uV. The fit is right; the absolute reading carries the time term above, and is
  outside +-5 uV until that term is removed (signoff/pending, offset_time_term).
- Failed (review R18, R22): the deck's operating point fell back to ngspice's transient start, and its nominal run
  at cold stopped ('timestep too small' at 6.24 us, node p1). Cause 1: at t = 0 every supply is 0 V, the kit's PSP
  devices conduct nothing and the DC matrix is singular ('check node vbp2'); gmin and source stepping failed.
  Fix 1: `uic`: every source is 0 at t = 0, so the all-zero state is exact. Cause 2: ideal 2 ns ramps through
  50 Ohm at reltol 1e-5 with the default abstol. Fix 2: the phases with clkgen's edges (a 0.66 ns ramp shaped by
  smoothstep, 0.40 ns 10-90 %), abstol 1e-10, reltol 1e-5 and the 1 ns step limit kept. All 68 runs (the nominal
  run and 16 samples at each of tt, slow, cold and fast) finished, none with a fallback note.
- Failed (review R23): an offset run took about 320 s of CPU at tt (42714 time points). Cause: ngspice's current
  test at the default abstol of 1 pA: about 12 Newton iterations a time point (80634 iterations for 6580 points in
  the first 3 us); at 10 pA 15928, at 100 pA 15493, at 1 nA 15017. Tried and not kept: a 5 ns step limit (832 to
  897 s: more iterations a point). Fix: abstol 1e-10 with the 1 ns limit: a run takes 95 to 161 s of CPU (mean
  112 s, 3.3 iterations a point); the 64 samples took 7184 CPU-seconds against about 20480 before (0.35), measured
  with other runs beside them. The deck prints its own cost (tran_points, tran_iterations, tran_cpu_s).

- Failed, then removed (review R19, R25): the 12-clock wake with the CMFB recharge (cmrst) through all of it left
  the time term as it was (nominal runs, `--samples 0`, this commit's bias cell: -5.29 uV at tt and -5.86 uV at
  cold in the product's order, +5.37 and +6.33 uV in the other; the known answer of R8 read 94.79 uV for +100 uV
  at tt), though the levels had 6 us to settle. So the term does not come from the power-up but from the end of
  the recharge: the recharge sets each CMFB's sense capacitors to their rest charge (vcmo - vbn), while the running
  loop holds its output CM some 40 to 65 mV off vcmo (the CMFB's own offset, ota1_start); once cmrst falls, the
  refresh capacitors move the loop to that state by about a third a clock, and the uncancelled offset (some
  -290 uV at tt, -150 uV at cold) moves with the output CM through the first state. The earlier `wait` runs
  (idle clocks after the recharge) removed it for that reason, not because the levels settled. Fix: cmrst is high
  in the wake's first 4 clocks only, and the wake's last 8 clocks run with rst high and the CM loops closed, so
  half A starts 11 clocks after the recharge ((2/3)^11, about 1 %, of the difference left). Runs (`signoff sim ...
  offset --samples 0`, front end extracted, this commit's cells): -0.31 uV at tt and -0.49 uV at cold in the
  product's order, +0.49 and +0.99 uV in the other: a time term of -0.40 uV (tt) and -0.74 uV (cold), a polarity
  term of +0.09 and +0.25 uV. The known answer of R8: +100 uV planted reads 99.51 uV at tt (99.82 against the
  zero-input run), inside +-5 uV. Cost: an offset run is 8 clocks longer, about 61 thousand time points against 51
  (105 to 108 s of CPU alone on this machine against 85 s before).

- Failed (the whole run of bcbbe66, with the 12-clock wake): one of the 64 mismatch runs stopped ('timestep too
  small' at 18.752 us, fast sample 11), at the end of a p2 edge; no other run stopped, and no other showed an
  iterate beyond 10 V (the 16 fast samples with tools/osdiwrap.c). The wrapper showed the stop's only bad iterates
  on the gate of the OTA's CMFB refresh switches: p2b at -13.5 V, a line that the deck drove from an ideal source
  through 50 Ohm. Cause: a line far stiffer than clkgen's drivers make it, so the switch gates' charge took the
  whole Newton correction of that line. Fix: the eight phase lines through 1 kOhm, about the output resistance of
  clkgen's single-inverter drivers (N 1u, P 2u), with the same shaped 0.66 ns ramps. Runs (`signoff sim ...
  offset`, front end extracted, this cut's cells): all 64 samples and the nominal run at each corner finished (112
  to 125 s of CPU a run alone); cancelled offset |mean| + 3 sigma 1.55 uV at fast at worst (16 samples a corner;
  fast's mean +1.3 uV), nominal +0.05 (tt), -0.17 (slow), -0.28 (cold), +1.30 uV (fast); the other order +0.84
  (tt) and +0.89 uV (cold): a time term of -0.39 and -0.59 uV, a polarity term of +0.44 and +0.31 uV. The known
  answer of R8: +100 uV planted reads 99.77 uV at tt (99.73 against the zero-input run), +200 uV 199.45 uV.

## ota_ac bench (benches/ota_ac.sp)

- Failed: at the crossing slow_bcs (ss, 3.0 V, 125 C, best-case passives) the deck's slew transient stopped at its
  first time steps. Cause: the bench's 1 GH inductor lcm, which holds cmsense for the operating point and the AC
  run, also carried cmsense's junction leakage (97 fA at 125 C, 1.3 fA at 27 C) into the transient; on copies of
  the deck 11 of 81 process, supply, temperature and passives combinations stopped, all at 125 C (10 MH: 2 of 27
  at 125 C; 1 MH and 100 kH: none; itl4, trap, gmin, abstol and vntol did not help). Fix: lcm is 100 kH for the
  transient and 1 GH for op and ac (`alter`); all 81 ran, the AC figures are unchanged where the old deck ran, slew
  moves by at most 9e-6 of itself, and tt prints what it printed (make crossings at 642c243, docs/crossings.md).

## Loop model, filter and flow (model/loop_model.sv, rtl/coi_filter.sv, flow/; review R9, R11)

- Failed: the model at its ideal defaults (no offset, OTA gain 1e12) took ten of half A's 64 decisions at +0.32 V
  differently from the reference loop (python/tempbridge/refloop.py), though both gave code 1292. Cause: the loop
  passes near y = 0 at that input, and the leak of a 1e12 gain, 1 - 4e-13 a clock, is enough to flip a near-tie.
  Fix: the ideal default gain is 1e30, whose leak rounds to exactly 1 in double precision; the model at its defaults
  then takes every decision of the reference loop (test `tests/test_modelrun.py`), and the logic bench compares the
  two decision by decision.
- Failed: the first filter routed at 1068 cells (flow at tt, by the flow bench), over three times the plan's "about
  300". Cause: the over-range flag was computed as 5*|code| > 2*M(M-1) with two multipliers on the 20-bit code.
  Fix: |code| is compared with the two constants floor(0.4*M(M-1)) = 1612 and 104652; the routed logic is 835 cells
  (flow bench at tt, `signoff sim signoff/tempbridge.toml flow`, and the whole run of a82b33b), slack unchanged. Still over the plan's figure:
  the rest is the 18-bit acc2 adder, the 19-bit sum of the halves, the 20-bit code and its magnitude, about 560
  cells for the filter alone in a plain Yosys mapping. Not a row; sharing one adder over the reset clocks would
  shrink it, at the cost of a less direct RTL.
- Found while building the block runs: an OTA's own DC offset is not the offset the integrator adds a clock. At tt
  (block runs of python/tempbridge/blockruns.py, a hand run with 1 mV in series with OTA1's input) the OTA's offset
  read -1.000 mV, while integrator 1's offset a clock moved by 1.39 mV and integrator 2's by 1.03 mV; with no
  mismatch the OTAs read about 0 and the integrators +256 uV and -112 uV, from the switches' charge. Cause: the
  about 118 fF of extracted parasitic capacitance on Cs1's top plate scales the OTA's offset by about 1.24, and the
  switches add their charge. Fix: the model's vos1 and vos2 are the integrators' offsets a clock, measured by
  charge transfer with d held 0 and 1; the OTAs' own offsets are printed beside them as checks.
