# CI time (review R17): attempts

The aim (review R17, "The whole chip does not simulate in a time CI can give"): one conversion point of the conv
bench in at most 15 minutes on one core at the slowest corner, and the whole `.ci/run` in at most 45 minutes on
8 cores (the hard limit of a landing is 120 minutes). It stays on signoff/pending as `ci_time`.

Since then the bar is the whole run's CPU: at most half of e6a8e04's, measured on one machine (last section). The
last whole run, of f946741, took 93 minutes (37,105 s of user CPU), a CPU ratio of 1.00 to e6a8e04's run beside it.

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

## Attempt 3 (third cut): fewer points at the edges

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

## Not tried then: a 1 ns step limit only near the edges (review R23; tried since, attempt 4 below)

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

## The ratio to e6a8e04: cost counted by the simulator, and attempts 4 to 6

The bar of this part: the whole run's user CPU at most half of e6a8e04's (the last landing), both whole runs on one
machine, one after the other; the ratio is the figure, since machines of this kind differ by twice in speed.

### What each run now prints

conv and first10 print `tran_points` (time points, the rejected ones included), `tran_iterations` and `tran_cpu_s`
from ngspice's rusage, and `ngspice_cpu_s`, the ngspice process's CPU as the operating system counts it; settle,
clkgen_t and ota1_start print the first three (benches/cost_post.py), as the offset samples did; the flow prints
`flow_cpu_s`. ngspice 45's `tran_cpu_s` is read off a clock, not the process's CPU: on a shared core it runs
longer (a first10 deck beside 14 other runs: 530 s of it against 373 s of user CPU). stability (op and AC, about a
minute a corner) has no transient to count. Each bench's share of a whole run comes from its run folders
(tools/bench_times.py: a run's time from its first file to its last, which with `-j 8` on 8 cores is its CPU time
within a few per cent; in the run of aa66750 the runs add up to 36,493 s against 36,469 s of user CPU).

Shares in the whole run of f946741 (the commit of this cut; `python tools/bench_times.py build/signoff --cpu 37105`
on its folder; run-seconds are wall seconds of each run, so where the machine was shared they add up to more than
the CPU, here by 2.8 %):

| configuration: bench | runs | run-seconds | longest run (s) | first start to last end (min) | share | share of the run's CPU |
|---|---|---|---|---|---|---|
| tempbridge: conv | 12 | 25,542 | 2,329 | 0.3 to 73.4 | 67.0 % | 68.8 % |
| tempbridge: offset | 64 | 9,006 | 168 | 34.9 to 72.8 | 23.6 % | 24.3 % |
| tempbridge: settle | 2 | 1,305 | 1,098 | 72.4 to 90.8 | 3.4 % | 3.5 % |
| tempbridge: first10 | 1 | 352 | 352 | 75.8 to 81.7 | 0.9 % | 0.9 % |
| tempbridge: ota1_start | 4 | 341 | 100 | 74.6 to 76.4 | 0.9 % | 0.9 % |
| tempbridge: stability | 4 | 337 | 98 | 70.8 to 73.7 | 0.9 % | 0.9 % |
| tempbridge: clkgen_t | 4 | 329 | 89 | 75.8 to 77.8 | 0.9 % | 0.9 % |
| tempbridge: model | 4 | 227 | 62 | 72.7 to 74.5 | 0.6 % | 0.6 % |
| tempbridge: noise | 4 | 187 | 50 | 73.6 to 74.6 | 0.5 % | 0.5 % |
| tempbridge: flow | 1 | 159 | 159 | 73.9 to 76.5 | 0.4 % | 0.4 % |
| tempbridge: planted faults | 3 | 142 | 102 | 90.8 to 92.5 | 0.4 % | 0.4 % |
| tempbridge: ota2_start | 4 | 129 | 36 | 74.8 to 76.4 | 0.3 % | 0.3 % |
| tempbridge: int1_sign | 4 | 74 | 20 | 74.3 to 74.8 | 0.2 % | 0.2 % |
| tempbridge: bias_start | 4 | 10 | 3 | 76.4 to 76.6 | 0.0 % | 0.0 % |
| ota: ota_ugf | 4 | 4 | 1 | 0.2 to 0.2 | 0.0 % | 0.0 % |
| int1_sc: planted faults | 1 | 3 | 3 | 0.1 to 0.2 | 0.0 % | 0.0 % |
| int1_sc: int1_sc_c1 | 4 | 2 | 0 | 0.0 to 0.0 | 0.0 % | 0.0 % |
| tempbridge: logic | 1 | 1 | 1 | 73.9 to 73.9 | 0.0 % | 0.0 % |
| all runs | 125 | 38,148 | | | 100 % | 102.8 % |
| not in a run folder (set-up, pytest, layout, extraction, signoff itself) | | -1,043 | | | | -2.8 % |

In the whole run of aa66750 (nothing else on the machine) the same tool gave conv 24,342 run-seconds (66.7 %), the
offset samples 7,892 (21.6 %), first10 at four corners 1,413 (3.9 %) and settle 1,198 (3.3 %), and the runs added up
to 36,493 s against 36,469 s of user CPU. conv's own count in the run of f946741 (ngspice_cpu_s, the transient and
its set-up): 1,783 to 1,834 s a point at slow, 1,976 to 1,992 at tt, 2,072 to 2,176 at cold, 2,192 to 2,213 at fast,
24,290 s for the twelve; 260,750 to 301,672 time points and 774 to 911 thousand Newton iterations a point (2.97 to
3.02 a time point).

So half of e6a8e04's CPU needs the conversion points at about a third of their cost: nothing outside conv comes to
a third of the run.

### Where a conversion point's CPU goes (first10's deck at tt, 14.3 us, this machine)

- 408 PSP MOS and 10 r3_cmc resistors (OSDI) are evaluated at every Newton iteration, with 1087 capacitors and 199
  resistors (ngspice's `inventory`). Matrix load is 77 % of the transient (rusage: 409 of 530 s), factor 8 %, solve
  2 %. By cell: clkgen 139 MOS (its shifters' 1.2 V kit inverters included), int1 98, int2 58, the comparator 39,
  bias 30, the summer 28, and the bench's four kit buffers 16.
- 51,147 time points, 10,748 of them rejected (21 %), and 152,727 Newton iterations: 2.99 a time point, 3.78 an
  accepted one. The offset deck takes 2.80 and 3.16 (176 thousand iterations, 62.8 thousand points, 11 % rejected).
  The iterations a conv point takes beyond the offset deck's are the rejected steps at clkgen's edges, not more
  iterations on the accepted ones. (The earlier profile's 4.5 evaluations a time point was read on 3.5 us that
  hold the supply ramp, on an older netlist; on this deck the wrapper counted 63.8 million evaluations, 3.0 a
  time point for each of the 418 devices.)
- A clock's 1450 to 1530 accepted points (25 ns bins of a wake clock): 156 to 164 in the first 3 ns after clk rises
  (the bench's kit buffer, the shifters' 1.2 V inverters and their NMOS), 300 to 420 from 3 to 45 ns (the SR latch,
  the non-overlap NANDs, the RC delays' detectors, the early and late phase drivers, the wake line's gate), 200 to
  340 from 45 to 200 ns (the 1 ns limit, then about 150 at the strobe: pc's detector and driver, the StrongARM, its
  SR latch and the reference decode), 513 to 548 in the 53 ns after clk falls, and 197 in the last 200 ns (the 1 ns
  limit alone). Which node moved most at each step (every node's voltage saved over two clocks): clkgen's nodes in
  turn, no one of them more than 5 % of the steps.

### Attempt 4: a 1 ns step limit only near the edges, 10 ns between (not kept)

ngspice 45 has no step limit by interval, and a breakpoint cuts the next step to a tenth. The limit near the edges
came instead from a bench-only step limiter: two capacitors of 1 pF on their own nodes, driven by B sources with a
97 MHz sine and cosine gated by a window (their truncation error holds the step at 0.75 to 0.99 ns inside the
windows and lets it grow outside, checked on the limiter alone), with `.tran`'s limit at 10 ns. Windows: from 3 ns
before each rising edge of clk to 200 ns after it (the chain and the strobe at every corner: pc rises 100 to 159 ns
after clk, d 1 to 4 ns later, in the whole run of aa66750), from 3 ns before each falling edge to 50 ns after it,
and the whole supply ramp. Under the runaway wrapper (tools/osdiwrap.c, bound 10 V) at tt, no iterate left the
bound in either run, and:

| deck (tt) | accepted points | rejected points | Newton iterations |
|---|---|---|---|
| first10's, 14.3 us, 1 ns everywhere | 40,399 | 10,748 | 152,727 |
| the same, 1 ns near the edges, 10 ns between | 37,788 | 13,767 | 154,014 |
| 4.5 us (ramp and six wake clocks), 1 ns everywhere | 11,113 | 2,781 | 41,058 |
| the same, windows | 10,695 | 3,931 | 42,712 |

Between the windows a clock's 197 points became about 50, but the steps that grew there were rejected more often,
and the limiter's own steps in the windows came closer than 1 ns: 6 % fewer accepted points, 28 % more rejected
ones, 1 % more iterations. The ratio it would give is that of the run without it. Not kept.

### Attempt 5: the offset deck's step limit at 10 ns (not kept)

The offset deck has no self-timed logic (its phases come from the bench's sources, whose corners are breakpoints),
and 442 of its 1130 points a clock sit at the 1 ns limit. At a 10 ns limit, mismatch sample 1 at tt and at cold
stopped with 'timestep too small' at 9.25 us (node p1, the first p2 edge after reset) with no iterate beyond 10 V;
at fast it ran with 21 % fewer iterations, but vos_cancelled_uv moved from 1.32 to 3.33 uV against the 1 ns run.
Not kept.

Also measured on first10's 4.5 us deck: abstol 1e-10 (the Newton current tolerance, 1e-12 A by default) took 6 %
fewer iterations at tt. It also loosens the truncation-error control at a node's onset as chgtol 1e-16 does, the
setting that stopped at fast (attempt 3), and it was not run at fast or cold: not kept.

### Attempt 6: the cm_wake row on the conversion points (kept)

The cm_wake row read first10's vcm_wake_mv at +0.32 V at every corner; conv prints the same figure, from the same
deck, at every point. The row now reads conv at its three inputs at every corner, and first10 runs at tt alone, for
its own row: three first10 runs less, about 1,040 s of CPU in the run of aa66750 (2.8 %).

### The ratio

Both whole runs on this machine, one after the other (`env -i PATH=... HOME=<empty> /usr/bin/time -v bash .ci/run`
on a clean clone):

| commit | user CPU | system | wall | result | what else ran on the machine |
|---|---|---|---|---|---|
| e6a8e04 (the last landing) | 36,943 s | 186 s | 98.6 min | exit 0; SIGNOFF PASS for int1_sc and ota, SIGNOFF OPEN for tempbridge (31 of 33 rows; offset_time_term and settle_p1_duty45 on its pending list, as at its landing) | in its first hour up to four simulations of this cut's measurements at the same priority; from 35 minutes on, fifteen conv runs at the lowest priority (nice 19) |
| f946741 (this cut) | 37,105 s | 182 s | 93.2 min | exit 0; SIGNOFF PASS for each configuration (33 of 33 rows, 3 of 3 planted faults), 264 pytest tests | fourteen conv runs at the lowest priority throughout |

The ratio: 37,105 / 36,943 = 1.00. What the cut changed takes three first10 runs out (about 1,040 s, 2.8 % of the
run of aa66750), and attempts 4 and 5 gave nothing that could be kept. Both runs shared the machine, differently,
and a shared machine costs CPU time too (memory and cache): the run of aa66750, with the same circuits and nothing
else on the machine, took 36,469 s, so f946741 alone would be expected near 35,400 s. How much the sharing added to
each of the two runs was not measured; the measured ratio is 1.00, against the bar of 0.5.

Best ratio after attempts 4 to 6: 1.00 (measured, runs of f946741 and e6a8e04 on one machine). It stays on
signoff/pending as ci_time. What would reach 0.5: conv at a third of its cost a point, which needs fewer transitions
in clkgen (about two thirds of a clock's time points are its chain and the strobe) or fewer device evaluations an
iteration (clkgen is a third of the 408 MOS), or a simulator that limits PSP's iterates; none was done in this cut.
