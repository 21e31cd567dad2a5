* clkgen: two-phase non-overlapping clock generator, 1.2 V clk in, 3.3 V phases out.
*
* clk (2 MHz, vddd) -> two level shifters, on clk and on its complement -> NOR SR latch (q, qb).
* Which edge does what (review R18): ca rises on shifter A's fast edge (its NMOS pull-down) when clk
* rises and at once pulls qb low; cb rises on shifter B's fast edge when clk falls and at once pulls q
* low. A latch output RISES only after the other shifter's slow edge (its PMOS pull-up) has let the
* other input fall, 1 to 3 ns later. Every phase is turned OFF by a falling latch output (a fast,
* shift-independent edge) and turned ON by the non-overlap feedback D, which comes later than any slow
* edge, so the shifters' rise/fall asymmetry sets no duty error (review R5).
* The non-overlap pair (NAND) turns phase k on while its latch output is high and the other phase's
* complementary line has been high (phase off) for one RC delay D; the non-overlap includes the line
* drivers. Early phases p1e/p2e fall first; p1/p2 fall one RC delay E later.
* pc (comparator strobe) is p1e delayed by one RC stage on vdda, reset while phase 1 is off: it rises
* about 120 ns after p1e at tt, inside p1 once the summer has settled, and falls when p1e falls, at the
* start of p2 (the comparator's latch holds the decision through p2). pcb is its complement for the comparator's port (the StrongARM uses pc alone).
* pol and rst are shifted to polh/polbh and rsth/rstbh, and the sequencer's wake line cmrst to cmrsth/cmrstbh
* (the OTAs' CMFB recharge), gated by the phases so that it acts only between them.
* Line drivers are single inverters sized to the chip's lines (about 40 to 80 fF of switch gates and
* wire each): edges of a few hundred ps, no faster than the switches need (review R18). Every net of a
* gate output carries an estimated wire load (cw*).

* --- local gates on vdda (hv devices, L at the kit minimum for speed: 0.45u NMOS, 0.40u PMOS) ---
.subckt clkgen_inv a y vdd vss wn=0.5u wp=1u ngn=1 ngp=1
xp y a vdd vdd sg13_hv_pmos w={wp} l=0.4u ng={ngp}
xn y a vss vss sg13_hv_nmos w={wn} l=0.45u ng={ngn}
.ends clkgen_inv

.subckt clkgen_nand2 a b y vdd vss
* series NMOS at 2x the inverter's to keep the pull-down equal to a 0.5u inverter's
xpa y a vdd vdd sg13_hv_pmos w=1u l=0.4u
xpb y b vdd vdd sg13_hv_pmos w=1u l=0.4u
xna y a m vss sg13_hv_nmos w=1u l=0.45u
xnb m b vss vss sg13_hv_nmos w=1u l=0.45u
.ends clkgen_nand2

.subckt clkgen_nor2 a b y vdd vss
* series PMOS at 2x the inverter's to keep the pull-up equal to a 1u PMOS inverter's
xpa m a vdd vdd sg13_hv_pmos w=2u l=0.4u
xpb y b m vdd sg13_hv_pmos w=2u l=0.4u
xna y a vss vss sg13_hv_nmos w=0.5u l=0.45u
xnb y b vss vss sg13_hv_nmos w=0.5u l=0.45u
.ends clkgen_nor2

* RC delay on vdda: rppd -> cap_cmim -> detector inverter -> inverter (non-inverting, both edges
* delayed by about 0.69 R C). The input node drives the resistor directly (it is a gate output,
* and the resistor draws at most vdda/R ~ 40 uA for a moment). The detector inverter at minimum
* width keeps the crowbar current of the slow ramp small (W 0.3u/0.6u, L 0.8u).
.subckt clkgen_rcdel a y vdd vss lr=100u wc=6u
xr a r vss rppd w=0.5u l={lr}
xc r vss cap_cmim w={wc} l={wc}
xdp yb r vdd vdd sg13_hv_pmos w=0.6u l=0.8u
xdn yb r vss vss sg13_hv_nmos w=0.3u l=0.8u
xo yb y vdd vss clkgen_inv wn=0.5u wp=1u
.ends clkgen_rcdel



.subckt clkgen clk pol rst cmrst p1 p1b p1e p1eb pc pcb p2 p2b p2e p2eb polh polbh rsth rstbh cmrsth cmrstbh
+ vddd vdda vss
* --- clock shift and SR latch (review R5) ---
xclkb clkb clk vddd vss sg13g2_inv_1
xlsa clk ca cab vddd vdda vss lvlshift
xlsb clkb cb cbb vddd vdda vss lvlshift
xq cb qb q vdda vss clkgen_nor2
xqb ca q qb vdda vss clkgen_nor2

* --- non-overlap pair: n1 low = phase 1 on ---
xn1 q f2 n1 vdda vss clkgen_nand2
xn2 qb f1 n2 vdda vss clkgen_nand2
* D: RC of rppd 0.5u x 230u (118 kOhm) and cmim 6u x 6u (55 fF), ~4.5 ns at tt, plus the NAND and the
* line driver: non-overlap 5 to 12 ns over the corners (clkgen_t prints it)
xd1 p1b f1 vdda vss clkgen_rcdel lr=230u wc=6u
xd2 p2b f2 vdda vss clkgen_rcdel lr=230u wc=6u

* --- phase 1: p1e = !n1; late phase p1 = a1 OR a1 delayed by E (rises with p1e, falls E later) ---
* line drivers N 1u / P 2u at minimum L: ~0.4 ns edges on ~60 fF
xp1e n1 p1e vdda vss clkgen_inv wn=1u wp=2u
xa1 n1 a1 vdda vss clkgen_inv
xp1eb a1 p1eb vdda vss clkgen_inv wn=1u wp=2u
* E: RC of rppd 0.5u x 125u (64 kOhm) and cmim 6u x 6u, ~2.5 ns, plus the NOR: p1e falls 3 to 7 ns
* before p1 over the corners
xe1 a1 a1d vdda vss clkgen_rcdel lr=125u wc=6u
xl1 a1 a1d l1b vdda vss clkgen_nor2
xp1 l1b p1 vdda vss clkgen_inv wn=1u wp=2u
xl1i l1b l1 vdda vss clkgen_inv
xp1b l1 p1b vdda vss clkgen_inv wn=1u wp=2u

* --- phase 2, the mirror image ---
xp2e n2 p2e vdda vss clkgen_inv wn=1u wp=2u
xa2 n2 a2 vdda vss clkgen_inv
xp2eb a2 p2eb vdda vss clkgen_inv wn=1u wp=2u
xe2 a2 a2d vdda vss clkgen_rcdel lr=125u wc=6u
xl2 a2 a2d l2b vdda vss clkgen_nor2
xp2 l2b p2 vdda vss clkgen_inv wn=1u wp=2u
xl2i l2b l2 vdda vss clkgen_inv
xp2b l2 p2b vdda vss clkgen_inv wn=1u wp=2u

* --- strobe: p1e delayed by one RC stage, reset while phase 1 is off ---
* R 573 kOhm (rppd 0.5u x 1115u, with ~50 fF of its own to substrate), C 0.25 pF (cmim 13u x 13u):
* tau ~170 ns; the ramp starts from 0 V every clock (the reset NMOS empties it while p1eb is high), and the
* detector trips near vdda/2 after ~0.7 tau. pc rises ~120 ns after p1e at tt; the rppd and cmim corners
* (+-10 %, +170 ppm/K) and the detector's threshold move it by about -20 %..+35 %: inside p1, after the
* summer has settled, and with more than 20 ns left for the decision before p1 ends
xrs p1e pcr vss rppd w=0.5u l=1115u
xcs pcr vss cap_cmim w=13u l=13u
* reset: W 1u at minimum L empties 0.3 pF in a few ns
xrsn pcr p1eb vss vss sg13_hv_nmos w=1u l=0.45u
* detector: long and narrow (W 0.3u/0.6u, L 0.8u) so that the slow ramp draws little crowbar current
xsdp pcdb pcr vdda vdda sg13_hv_pmos w=0.6u l=0.8u
xsdn pcdb pcr vss vss sg13_hv_nmos w=0.3u l=0.8u
* pc drives the comparator's tail and precharge gates (~40 fF)
xpc1 pcdb pc vdda vss clkgen_inv wn=1u wp=2u
xpcb pc pcb vdda vss clkgen_inv

* --- pol and rst to 3.3 V (change only while rsth is high: no timing of their own) ---
* Each shifter output drives one line driver (N 2u, P 4u in two fingers: up to ~0.2 pF of cross-over switch
* gates in a few ns; rsth/rstbh carry only the integrators' four reset TGs and their wire, the OTAs' CMFB
* switches being on the wake line below); polh = NOT polob, polbh = NOT polo.
xlspol pol polo polob vddd vdda vss lvlshift
xpol1 polob polh vdda vss clkgen_inv wn=2u wp=4u ngp=2
xpolb1 polo polbh vdda vss clkgen_inv wn=2u wp=4u ngp=2
xlsrst rst rsto rstob vddd vdda vss lvlshift
xrst1 rstob rsth vdda vss clkgen_inv wn=2u wp=4u ngp=2
xrstb1 rsto rstbh vdda vss clkgen_inv wn=2u wp=4u ngp=2
* --- the wake line cmrst to 3.3 V, gated by the phases: the OTAs' CMFB recharge (cells/ota.spice) ---
* cmrsth = cmrst AND NOT p1 AND NOT p2. While the sequencer holds cmrst high (rst_n low, and the wake), the
* recharge acts only in the non-overlap gaps, twice a clock, where every switch of int1_sc, int2_sc and the
* summer is open; while the clock is stopped one phase stays on, so it waits for the clock (the wake's four
* clocks give it eight gaps). Between the gaps the OTAs' CM loops stay closed, so the outputs, and the
* virtual grounds shorted to them in reset, stay at vcmo through the wake. An ungated line would leave them
* about 1 V above vcmo for the whole wake, and each clock the integrators' top plates would carry that CM
* into vcmi (about 1 pC a clock), moving the divider's taps by tenths of a volt that take it microseconds to
* lose (bench ota1_start at tt: vcmo +0.27 V by the end of reset, against +0.14 V gated).
* The pulse is 5.4 to 9.3 ns wide at vdda/2 (fast to slow, clkgen_t), against about 1 ns of switch RC.
* Loads, both OTAs: cmrsth 6 NMOS 1/0.45 and 4 PMOS 4/0.4 (9.1 um2 of gate, ~45 fF), cmrstbh 4 NMOS 2/0.45
* and 4 PMOS 2/0.4 (6.8 um2, ~35 fF), each with ~20 fF of wire to the two OTAs. The NOR3 drives cmrsth itself:
* three series PMOS of 3u pull up as a 1u PMOS, NMOS 1u pull down: 10-90 % edges of 0.8 to 1.9 ns on 70 fF,
* no faster than the switches need (review R18); cmrstbh is its complement from a minimum inverter (N 0.5u,
* P 1u). The NOR3 inputs add ~8 fF to the ~80 fF of each phase line. cmrstob's PMOS sits next to vdda, so
* that after the wake the stack is cut off from the supply while p1 and p2 go on switching.
xlscmr cmrst cmrsto cmrstob vddd vdda vss lvlshift
xcmrp1 cmrm1 cmrstob vdda vdda sg13_hv_pmos w=3u l=0.4u
xcmrp2 cmrm2 p1 cmrm1 vdda sg13_hv_pmos w=3u l=0.4u
xcmrp3 cmrsth p2 cmrm2 vdda sg13_hv_pmos w=3u l=0.4u
xcmrn1 cmrsth cmrstob vss vss sg13_hv_nmos w=1u l=0.45u
xcmrn2 cmrsth p1 vss vss sg13_hv_nmos w=1u l=0.45u
xcmrn3 cmrsth p2 vss vss sg13_hv_nmos w=1u l=0.45u
xcmrb1 cmrsth cmrstbh vdda vss clkgen_inv

* --- estimated wire loads (latch and logic nets ~20 um, RC nodes ~40 um, pc and pcb run to the comparator) ---
cwq q vss 3f
cwqb qb vss 3f
cwn1 n1 vss 3f
cwn2 n2 vss 3f
cwa1 a1 vss 3f
cwa2 a2 vss 3f
cwl1 l1 vss 3f
cwl2 l2 vss 3f
cwl1b l1b vss 3f
cwl2b l2b vss 3f
cwpcr pcr vss 5f
cwpcdb pcdb vss 3f
cwpc pc vss 10f
cwpcb pcb vss 10f
cwcmr1 cmrm1 vss 1f
cwcmr2 cmrm2 vss 1f
.ends clkgen
