* clkgen: two-phase non-overlapping clock generator, 1.2 V clk in, 3.3 V phases out.
*
* clk (2 MHz, vddd) -> two level shifters, on clk and on its complement -> NOR SR latch (q, qb).
* Every phase edge is taken from a shifter's fast edge (its NMOS pull-down), so the shifters'
* rise/fall asymmetry gives no duty error. q and qb feed a NAND non-overlap pair whose feedback
* comes from the driven phase lines themselves through an RC delay (D), so the non-overlap includes
* the line drivers. Early phases p1e/p2e fall first; p1/p2 fall one RC delay (E) later.
* pc (comparator strobe) is clk delayed by ~190 ns through two RC stages on vddd, with an
* inversion between them: a rising and a falling ramp in series cancel the detector threshold
* to first order (ln(1/f) + ln(1/(1-f)) is flat at f = 1/2). It falls the same delay after clk
* falls, i.e. inside p2 and well before the next p1e.
* pol and rst are shifted to polh/polbh and rsth/rstbh.
* Loads: each phase line is sized for ~0.5 pF (about 40 transmission gates); the load is the bench's.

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

* Phase driver: two tapered inverters (x4 each) into the ~0.5 pF line: final stage Wn 4u, Wp 8u
* gives ~2 ns edges at slow; the 1u/2u pre-driver keeps the final stage's crowbar short.
.subckt clkgen_drv a y vdd vss
xi1 a m vdd vss clkgen_inv wn=1u wp=2u
xi2 m y vdd vss clkgen_inv wn=4u wp=8u ngn=2 ngp=4
.ends clkgen_drv

* RC delay on vddd for the strobe: lv detector inverter, long and narrow (W 0.15u/0.3u, L 2u) so
* that the 100 ns ramp draws well under 1 uA of crowbar current.
.subckt clkgen_rcdet r y vddd vss
xp y r vddd vddd sg13_lv_pmos w=0.3u l=2u
xn y r vss vss sg13_lv_nmos w=0.15u l=2u
.ends clkgen_rcdet

.subckt clkgen clk pol rst p1 p1b p1e p1eb pc pcb p2 p2b p2e p2eb polh polbh rsth rstbh vddd vdda vss
* --- clock shift and SR latch (review finding R5) ---
xclkb clkb clk vddd vss sg13g2_inv_1
xlsa clk ca cab vddd vdda vss lvlshift
xlsb clkb cb cbb vddd vdda vss lvlshift
* ca rises fast at clk rise, cb rises fast at clk fall; each resets one side of the latch
xq cb qb q vdda vss clkgen_nor2
xqb ca q qb vdda vss clkgen_nor2

* --- non-overlap pair: phase k is on while its latch output is high and the other phase's
*     line has been off for one delay D ---
xn1 q f2 n1 vdda vss clkgen_nand2
xn2 qb f1 n2 vdda vss clkgen_nand2
* D: RC of rppd 0.5u x 230u (118 kOhm) and cmim 6u x 6u (55 fF), ~4.5 ns at tt, plus the NAND,
* inverter and line driver: non-overlap 5.3 ns at fast, 9.0 ns at slow (budget >= 5, <= 12)
xd1 p1b f1 vdda vss clkgen_rcdel lr=230u wc=6u
xd2 p2b f2 vdda vss clkgen_rcdel lr=230u wc=6u

* --- phase 1: early phase from n1, late phase = a1 OR a1 delayed by E ---
xa1 n1 a1 vdda vss clkgen_inv
xp1e a1 p1e vdda vss clkgen_drv
xp1eb n1 p1eb vdda vss clkgen_drv
* E: RC of rppd 0.5u x 125u (64 kOhm) and cmim 6u x 6u, ~2.5 ns, plus the NOR and inverter:
* p1e falls 3.5 ns (fast) to 5.4 ns (slow) before p1 (budget 3..7 ns)
xe1 a1 a1d vdda vss clkgen_rcdel lr=125u wc=6u
xl1 a1 a1d l1b vdda vss clkgen_nor2
xl1i l1b l1 vdda vss clkgen_inv
xp1 l1 p1 vdda vss clkgen_drv
xp1b l1b p1b vdda vss clkgen_drv

* --- phase 2, the mirror image ---
xa2 n2 a2 vdda vss clkgen_inv
xp2e a2 p2e vdda vss clkgen_drv
xp2eb n2 p2eb vdda vss clkgen_drv
xe2 a2 a2d vdda vss clkgen_rcdel lr=125u wc=6u
xl2 a2 a2d l2b vdda vss clkgen_nor2
xl2i l2b l2 vdda vss clkgen_inv
xp2 l2 p2 vdda vss clkgen_drv
xp2b l2b p2b vdda vss clkgen_drv

* --- strobe: clk delayed ~190 ns on vddd, two RC stages, rising ramp then falling ramp ---
* R 573 kOhm (rppd 0.5u x 1115u, with ~50 fF of its own to substrate), C 0.2 pF (cmim 11.5u x
* 11.5u): tau ~135 ns a stage, 2 x 0.69 tau ~ 190 ns; rppd (+-10 %, +170 ppm/K) and cmim (+-10 %)
* set the corner spread: pc rises 165 ns (fast) to 221 ns (slow) after clk (aim 160..225 ns).
* tau is about half a clock phase, so each ramp settles to ~85 % before the next edge: the delay
* holds for the 2 MHz, 50 % clock only.
xs0 s0 clk vddd vss sg13g2_inv_1
xrs1 s0 r1 vss rppd w=0.5u l=1115u
xcs1 r1 vss cap_cmim w=11.5u l=11.5u
xdt1 r1 s1 vddd vss clkgen_rcdet
xs2 s2 s1 vddd vss sg13g2_inv_1
xs3 s3 s2 vddd vss sg13g2_inv_1
xrs2 s3 r2 vss rppd w=0.5u l=1115u
xcs2 r2 vss cap_cmim w=11.5u l=11.5u
xdt2 r2 s4 vddd vss clkgen_rcdet
xs5 pcl s4 vddd vss sg13g2_inv_1
xlsp pcl pch pcbh vddd vdda vss lvlshift
* pc/pcb drive the comparator's tail and precharge gates (~40 fF): two 1u/2u inverters each
* (pch rises on the shifter's fast edge, so pc's rise is the timed one)
xpc0 pch pci vdda vss clkgen_inv wn=1u wp=2u
xpc1 pci pc vdda vss clkgen_inv wn=1u wp=2u
xpcb0 pcbh pcbi vdda vss clkgen_inv wn=1u wp=2u
xpcb1 pcbi pcb vdda vss clkgen_inv wn=1u wp=2u

* --- pol and rst to 3.3 V (change only while rsth is high: no timing of their own) ---
xlspol pol polo polob vddd vdda vss lvlshift
xpol0 polo poli vdda vss clkgen_inv wn=0.5u wp=1u
xpol1 poli polh vdda vss clkgen_inv wn=2u wp=4u ngp=2
xpolb0 polob polbi vdda vss clkgen_inv wn=0.5u wp=1u
xpolb1 polbi polbh vdda vss clkgen_inv wn=2u wp=4u ngp=2
xlsrst rst rsto rstob vddd vdda vss lvlshift
xrst0 rsto rsti vdda vss clkgen_inv wn=0.5u wp=1u
xrst1 rsti rsth vdda vss clkgen_inv wn=2u wp=4u ngp=2
xrstb0 rstob rstbi vdda vss clkgen_inv wn=0.5u wp=1u
xrstb1 rstbi rstbh vdda vss clkgen_inv wn=2u wp=4u ngp=2

* --- estimated wire loads (latch and non-overlap nets ~20 um, RC nodes ~40 um) ---
cwq q vss 3f
cwqb qb vss 3f
cwn1 n1 vss 3f
cwn2 n2 vss 3f
cwa1 a1 vss 3f
cwa2 a2 vss 3f
cwr1 r1 vss 5f
cwr2 r2 vss 5f
cwpc pcl vss 3f
.ends clkgen
