# CI time (review R17): attempts

The aim (review R17, "The whole chip does not simulate in a time CI can give"): one conversion point of the conv
bench in at most 15 minutes on one core at the slowest corner, and the whole `.ci/run` in at most 45 minutes on
8 cores (the hard limit of a landing is 120 minutes). It stays on signoff/pending as `ci_time`.

Best figures: the whole run of commit a82b33b (front end extracted, with the model, logic and flow benches and
their planted faults; a clean clone with an empty HOME and nothing else on the machine) took 91 minutes (5473 s,
SIGNOFF PASS), its twelve conv points 24.2 to 28.0 minutes each with eight side by side (each with the model's block
runs, about 35 s, ahead of its transient); the model at four corners, the logic bench, the flow (1.7 minutes) and
the two new faults ran in the gaps after the conversions, while the offset samples and settle at cold (14.3
minutes, started last) still made the tail. The run before, of 3640d0e without them, took 92 minutes (5501 s),
its conv points 23.5 to 27.2 minutes; one conv point at tt took 22 minutes on one core (1323 s, 207671 time points, run `tt_full_1n`
below, with other runs sharing the machine). Earlier whole runs: 28cc462 113 minutes in CI (6776 s), 9dd52ef 103
minutes, and the landing of 6e97cc0 96 minutes (5761 s).

## Why the time points are what they are

- The kit's PSP MOS model is an OSDI device without voltage limiting, and ngspice starts the retry of a failed
  time step from the failed step's last Newton iterate. When one step spans a chain of fast transitions, an
  iterate leaves the rails by tens to hundreds of volts on a small node, PSP returns NaN there, and every retry
  fails down to the minimum step ('timestep too small' at whatever node comes first). The only settings found
  under which no iterate leaves the rails in a whole conversion are gear, reltol 1e-3, chgtol 1e-17 and a 1 ns step
  limit (docs/design-notes.md, section Whole chip).
- At those settings a clock costs about 1450 time points (whole chip at tt, 11 us from the supply ramp): 500 from
  the 1 ns limit, about 450 in the 25 ns after each clock edge (the shifters, the SR latch, the non-overlap
  delays, the early and late phases) and 70 to 140 at the strobe. Every point evaluates about 360 PSP devices
  three to five times.

## Attempt 1 (first cut): tolerances and method

reltol 3e-3 and 1e-3, trap, xtrtol 7, KLU, gmin, pivrel, itl4 100, abstol/chgtol, rshunt and cshunt, wire loads
on every net of clkgen, the comparator and the decode, breakpoints every 1 ns after each clock edge. Result: stops
at every setting that fits CI; at reltol 1e-4 a point would take 85 to 150 minutes. The cause (the runaway above)
was found with a wrapper of PSP's evaluation preloaded for diagnosis only, outside the project.

## Attempt 2 (whole chip converting): fewer transitions and devices, a shorter bench

The strobe made by one RC stage on vdda (23 fewer MOS and one transition chain less a strobe), single-stage line
drivers sized to their lines (16 fewer MOS), a weaker comparator (its decision also stopped producing runaway
iterates), the CM levels' decoupling split between the rails so that they follow the power-up (the wake from 32
clocks to 4), the clock started after a 1 us supply ramp: 26 % fewer Newton iterations a clock and 71 us
simulated instead of 88 us. With chgtol 1e-17 and a 1 ns limit every point converts. Result: 113 minutes for the
whole run in CI.

## Attempt 3 (this cut): fewer points at the edges

Short copies of the conv deck (11.1 us: supply ramp, wake, reset A and twelve clocks of half A; vin = +0.32 V),
each run with the same cells:

| run | settings and circuit | result |
|---|---|---|
| tt, chgtol 1e-17, 1 ns (reference) | as in CI | 30663 points, ran to the end |
| tt / cold / fast, chgtol 1e-16 | as in CI otherwise | tt and cold ran (26198 points at tt: 15 % fewer); fast stopped at 8.26 us |
| tt / cold / fast, chgtol 1e-15 | as in CI otherwise | stopped at 3.01, 6.01 and 1.51 us, each 9 to 13 ns after a clock edge, where the early phase rises; the wrapper showed the first runaway on a non-overlap NAND's output (-15.9 V in the sixth iterate of a 1 ns step) |
| tt / fast, chgtol 1e-15 | 40 fF on each of the eight phase lines; early-phase drivers halved | stopped one clock earlier (2.51 and 2.26 us) |
| tt / fast, chgtol 1e-15 | trap | stopped at 3.26 and 8.76 us |
| tt, chgtol 1e-17 | trap | stopped at 6.26 us |
| tt / cold / fast, chgtol 1e-15 | 30 fF on every logic node of clkgen | ran to the end with 32 % fewer points, but iterates reached 222 V (tt), 45 V (fast) and 517 V (cold) and came back by chance: not kept |
| tt full conversion, chgtol 1e-17, 5 ns limit | as in CI otherwise | iterates reached 17 V in a level shifter at a clock edge (13.0 us): not kept (at cold and fast a 5 ns limit stopped the first cut) |
| tt full conversion, chgtol 1e-17, 1 ns limit (`tt_full_1n`) | as in CI | no iterate above 10 V; 207671 time points, 1323 s on one core |

## Conclusion

With this kit's models and ngspice 45, every setting that takes fewer points lets Newton iterates leave the rails;
that a run ends then depends on where the steps happen to fall, and a CI run that stops does not land. The 15
minutes a point and the 45 minutes a whole run are out of reach here: a point needs about half the time points
or a cheaper device evaluation, and neither is offered without the runaway. What would change it: a PSP build with
voltage limiting, or an ngspice that restores the last accepted solution before retrying a step; neither is the
project's to change. The row stays on signoff/pending with the best figures above.

## Not tried: a 1 ns step limit only near the edges (review R23)

The review asks for conv's 1 ns limit only near the edges (breakpoints there, a larger limit between them) where the
diagnosis of the stops shows no runaway iterate. The only diagnosis at hand is attempt 3's: with a 5 ns limit over a
whole conversion at tt, iterates reached 17 V in a level shifter at a clock edge (13.0 us); and the Whole chip notes
record that at fast the comparator's strobe, and at cold the non-overlap delay's trip, began inside one long step and
stopped the run. The edges that matter are therefore not only clk's two edges but also the strobe (pc rises 100 to
158 ns after clk) and the trips after them, about 40 % of each clock, so the 500 points a clock that the limit costs
would fall by some 300 at best (about a fifth of a point's time). Whether iterates leave the rails between those
windows can only be read with the evaluation wrapper of attempt 1, which is outside the project and not on this
machine; a run that merely ends proves nothing (attempt 3: iterates reached 222 to 517 V and came back by chance).
ngspice 45 also has no per-interval step limit: breakpoints from a dummy source force a step onto each one and then
restart the step small, which adds points. Not done in this cut; the review's saving came instead from the offset
bench (below, with the whole run that measured it).

## The cut with the 12-clock wake (review R19, R21, R25)

The wake grew from 4 clocks to 12: every conversion point simulates 4 us more (8 of some 150 clocks), first10 runs 8
clocks more, and each offset run is 8 clocks longer (about 61 thousand time points against 51, 112 to 125 s of CPU
a run alone on the machine of this record, against 85 s). The whole `.ci/run` of bcbbe66 (a clean clone, empty HOME,
nothing else running; it ended SIGNOFF FAIL for one offset sample, mended in the next commit) took 81 minutes
(4871 s) with 34,442 s of user CPU, against 80 minutes at the last landing on a machine of the same kind; its first
wave of eight conversion points ended about 31 minutes in. The configuration listed settle ahead of the offset
samples in that run; signoff still started the offset samples right after the first wave (it schedules by the rows'
order, not the benches'), so the list is back as it was.

What is now at hand for the step limit near the edges (review R23): the runaway diagnosis of attempt 1 is in the
project (tools/osdiwrap.c, read by python/tempbridge/runaway.py) with a stress deck of the strobe
(tools/strobe_stress.py; docs/design-notes.md, section Whole chip). On that deck at fast a 0.7 ns step limit took 10 %
more time points and a 0.5 ns limit 24 %; a larger limit between the edges was not tried in this cut.

The whole `.ci/run` of aa66750 (the same circuits and benches as b169c3b; a clean clone, empty HOME, nothing else
running, on the machine of this record) took 87 minutes (5221 s) with 36,469 s of user CPU and ended SIGNOFF PASS for
each configuration. Its shares of the time, from the run folders: the twelve conversion points 29.9 to 36.0 minutes
each (a wave of eight ending 30.8 to 36.3 minutes in, one of four ending 66.6 to 70.1 minutes in), the 64 offset
samples 7847 s of CPU together (106 to 141 s each) from 34.7 to 68.7 minutes in, and settle at cold 17.2 minutes,
started 67.9 minutes in: the last 15 minutes of the run are settle at cold alone with the planted faults after it.
Against the run of bcbbe66 on this machine (34,442 s) this is 6 % more user CPU; in that run one offset sample
stopped early and the offset deck's phase lines were driven through 50 Ohm, not 1 kOhm. How much of the 6 % each
accounts for, and how much is the spread between runs, was not measured.

The ratio of this run's CPU to the last landing's (e6a8e04) on one machine was not measured: no whole run of e6a8e04
was made on the machine of this record, and a second whole run did not fit the session. What is at hand is an
estimate from the parts that grew: the twelve conversion points simulate 8 clocks more of about 150 (some 5 % more
points), each offset run takes about 61 thousand time points against 51 thousand (the offset runs are about a fifth
of the whole run's CPU), and first10 runs 8 clocks more; together some 8 % more CPU than e6a8e04, a ratio of about
1.08, not measured. The wall time, 87 minutes against 80 at that landing, was on machines that may differ.
