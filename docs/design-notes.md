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
  stage; pc now rises 165 ns (fast) to 221 ns (slow) after clk.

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

- Failed: the conv bench (whole chip from a supply ramp, sequencer in d_cosim) does not finish. At reltol 1e-4
  (the project's [spice] option) the first 10 us took 8 minutes, about 2,000 time points a clock, so a conversion
  (88 us) would take over an hour at each of the 12 points of the conv rows; signoff stopped the run at 30 minutes.
  Cause of the step count: with any XSPICE device in a deck ngspice forces trtol = 1 ("Reducing trtol to 1 for
  xspice 'A' devices"); `set xtrtol=7` restores 7 and cut the time points 28-fold in a 5 us test. But with xtrtol = 7, or with reltol
  1e-3 or 3e-3, or with method = trap, every run stopped with 'timestep too small' (6.25e-21 s) at the bias input
  node ib, within 1.1 to 4.5 us: during the ramp, or at the clock edge after the sequencer's first edges. It also
  stops without the d_cosim sequencer (pwl sources in its place), with a 2 pF capacitor or a 1.1 MOhm source
  resistance on ib, and with the bias cell's rppd between ib and vbn1 replaced by a short, so the cause is not
  found yet: neither XSPICE nor that resistor. Fix: open; the next step is to find which device's model leaves the
  Newton iteration at ib (OTA1's CMFB switches put cmsense onto vbn1 = ib through 20 kOhm in every reset).
- Found on the way: the kit's 1.2 V standard cells are not in $SIGNOFF_NETLIST for a command bench; conv.py
  includes the kit's sg13g2_stdcell.spice itself.
- The settle deck's operating point failed with DC supplies ("timestep too small" at the initial point); ramping
  the supplies and sources from 0, as the chip starts, made the initial point the trivial one. Its `.tran` with a
  0.2 ns step also limited the step to 0.2 ns (ngspice's default tmax is the print step): a 3.6 us run took 6.7
  minutes; a 2 ns limit is now given explicitly.

## Settle bench (benches/settle.sp)

- Failed: at cold (ss, 3.0 V, -40 C) the deck stopped with 'timestep too small' at node clkb (the kit buffer that
  drives copy B's clock) 1.76 us in, during the reset clocks; slow ran (0.00029 %, window 255 ns). Cause: not
  found. Tried: the clocks from 50 Ohm straight into clkgen, without the kit buffers; that run had not finished
  after five minutes when this was written, so it is not a fix yet. Fix: open (signoff/pending).
