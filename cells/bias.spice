* bias: the OTAs' current and cascode biases from ibias (10 uA sourced from vdda into an NMOS
* diode), and rppd dividers with MIM decoupling for the common-mode levels.
* Densities copy the OTA devices (sizes from `python -m tempbridge.sizing`):
*   vbn1: OTA1 sinks, 9 uA in 7.36/2 um;   vbn2: OTA2 sinks, half that density
*   vbp1: OTA1 PMOS sources, 8 uA in 22/2 um;  vbp2: OTA2, half that density
*   vbcn = VGS(NMOS cascode) + 0.35 V, vbcp = vdda - (|VGS|(PMOS cascode) + 0.35 V): wide-swing,
*   0.35 V across each current source at OTA1's current (more at OTA2's).
* Branches of 2 uA: 10 uA in + 5 x 2 uA + 2 uA divider + 4 uA vcmi buffer = 26 uA from vdda, 1 uA over the
* architecture's first-cut budget for bias and dividers (section Budgets: 25 uA); 3.3 uW more at tt, against a
* total of 401 uW at tt before the buffer (the specification's row: 600 uW).
* CM levels (fractions of vdda from one string of equal rppd units; the cell alone, 20 us after a 1 us
* power-up at tt, reads 0.4997, 0.4248 and 0.3999 vdda; vcmi is the string's tap vcmit through a buffer):
*   vcmc = 0.500 vdda: summer/comparator CM, the middle of both supplies' swing;
*   vcmo = 0.425 vdda (1.28 V at 3.0 V): OTA output CM; +-0.5 V a side stays 0.35 V clear of the
*          sink cascode (~0.6 V) and far from the PMOS loads, and as the reset level of the
*          virtual ground it stays below the PMOS pair's top CM (~1.8 V at 3.0 V, cold);
*   vcmi = 0.400 vdda (1.20 V at 3.0 V): OTA input CM; leaves room for the +-0.2 V shift
*          of CMref - CMin (architecture, section Common modes) under the same top limit.
* vcmi is buffered because it carries a DC load while the integrators are in reset (the wake, idle and each
* reset): their virtual grounds then sit at the OTAs' output CM (vcmo), and every clock the top plates of Cs1
* and Cs2 and the bottom plates of Cs2 go from there to vcmi, about 3 pF x (vcmo - vcmi) = 0.3 pC a clock at
* 3.3 V, 0.6 uA into vcmi. On the string alone (394 kOhm at vcmi) that held every level some 150 to 190 mV
* high through reset A in the whole chip at tt, relaxing with ~6 us through half A (design notes, section
* Common-mode levels after power-up). In operation the same switches carry no net charge.
.subckt bias ibias vbp1 vbp2 vbcp vbcn vbn1 vbn2 vcmi vcmo vcmc vdda vss

* input diode: 10 uA, L = 2 um, W = 7.36 * 10/9 = 8.18 um: OTA1 sink density
xmn0 ibias ibias vss vss sg13_hv_nmos w=8.18u l=2u
* 2 uA mirrors of vbn1: W = 8.18/5 = 1.64 um, L = 2 um
xmn1 vbp1 ibias vss vss sg13_hv_nmos w=1.64u l=2u
xmn2 vbp2 ibias vss vss sg13_hv_nmos w=1.64u l=2u
xmn3 vbcp ibias vss vss sg13_hv_nmos w=1.64u l=2u
* vbp1 diode: 2 uA in 5.5/2 um = OTA1 source density (8 uA in 22/2 um)
xmp1 vbp1 vbp1 vdda vdda sg13_hv_pmos w=5.5u l=2u
* vbp2 diode: 2 uA in 11/2 um, half the density: OTA2 at half current
xmp2 vbp2 vbp2 vdda vdda sg13_hv_pmos w=11u l=2u
* vbcp diode: 2 uA, |VGS| = 1.14 V at tt (0.79 V cascode + 0.35 V): W = 2.5 um, L = 4 um
xmp3 vbcp vbcp vdda vdda sg13_hv_pmos w=2.5u l=4u
* 2 uA PMOS mirrors of vbp1 (5.5/2 um)
xmp4 vbn2 vbp1 vdda vdda sg13_hv_pmos w=5.5u l=2u
xmp5 vbcn vbp1 vdda vdda sg13_hv_pmos w=5.5u l=2u
* vbn2 diode: 2 uA in 3.27/2 um = half the OTA1 sink density (4.5 uA in 7.36 um)
xmn4 vbn2 vbn2 vss vss sg13_hv_nmos w=3.27u l=2u
* vbcn diode: 2 uA, VGS = 1.02 V at tt (0.67 V cascode + 0.35 V): W = 0.9 um, L = 4 um
xmn5 vbcn vbcn vss vss sg13_hv_nmos w=0.9u l=4u
* vbn1 is the input diode's gate through an rppd of ~20 kOhm (0.5/39 um): with its 1 pF it keeps
* OTA1's switch kickback out of the mirror (20 ns) and carries no DC current
xrn1 ibias vbn1 vss rppd w=0.5u l=39u

* divider: 40 equal rppd units, w = 0.5 um, l = 79 um each (about 41 kOhm: 1.64 MOhm, 2.0 uA at
* 3.3 V); a segment of n units is one resistor of n meanders (b = n - 1)
xrtop vdda vcmc vss rppd w=0.5u l=79u b=19
xra vcmc vcmo vss rppd w=0.5u l=79u b=2
xrb vcmo vcmit vss rppd w=0.5u l=79u b=0
xrbot vcmit vss vss rppd w=0.5u l=79u b=15
* decoupling: 4 pF a level, split between vdda and vss in the ratio the divider gives that level
* (0.500, 0.425, 0.400 vdda, read at the end of a 20 us power-up of this cell at tt), so that the
* capacitors alone already divide a supply ramp as the resistors do: the levels follow the power-up
* within a few mV instead of settling with the string's ~6 us time constant (review R17: a wake of a
* few clocks). In operation the switched-capacitor charge of a clock nets to zero at each level; in the
* integrators' reset it does not at vcmi (above: the buffer), and the capacitors take each phase's charge
* and filter clock feedthrough.
* vcmc: 2.00 pF to vdda, 2.00 pF to vss (cap_cmim at 1.5 fF/um2)
xcumc vcmc vdda cap_cmim w=36.5u l=36.5u
xcdmc vcmc vss cap_cmim w=36.5u l=36.5u
* vcmo: 1.70 pF to vdda, 2.30 pF to vss (cap_cmim at 1.5 fF/um2)
xcumo vcmo vdda cap_cmim w=33.7u l=33.7u
xcdmo vcmo vss cap_cmim w=39.2u l=39.2u
* vcmi (the buffer's output): 1.60 pF to vdda, 2.40 pF to vss (cap_cmim at 1.5 fF/um2); it takes each
* phase's switched charge (some 25 mV in reset, which the buffer restores with ~0.2 us) and sets the
* buffer's one pole
xcumi vcmi vdda cap_cmim w=32.7u l=32.7u
xcdmi vcmi vss cap_cmim w=40.0u l=40.0u
* vcmit (the string's tap, the buffer's input): 0.40 pF to vdda, 0.60 pF to vss, the same ratio, so that it
* follows the power-up, and against the buffer pair's gate charge when its source node moves
xcumt vcmit vdda cap_cmim w=16.3u l=16.3u
xcdmt vcmit vss cap_cmim w=20.0u l=20.0u
* vcmi buffer: PMOS pair in unity gain (vcmi on its inverting gate), NMOS mirror load, the one stage drives vcmi.
* Its output resistance is 1/gm of the pair: 23 kOhm at tt, 31 kOhm at slow (a DC sweep of the cell alone),
* so the 0.6 uA of reset moves vcmi by about 14 mV instead of 190 mV; unity-gain bandwidth about 1 MHz on the
* 4 pF (phase margin above 85 deg at every corner, with 1.5 pF more of switched plates). One stage only: a
* two-stage buffer with Miller compensation (0.3 mV at 2 uA) held vcmi 0.6 V low after the supply ramp,
* because the Miller capacitor pulled the output device on before the first stage had its current.
* tail: 4 uA from vbp2 (OTA2 sources, 2 uA in 11/2 um): 22/2 um
xmb0 vsb vbp2 vdda vdda sg13_hv_pmos w=22u l=2u
* pair: 80/2 um each, 2 uA, near weak inversion (gm/ID about 20/V) for the largest gm at the current; bulk
* on the common source (own n-well, no body effect); the source sits at 2.2 to 2.4 V, 0.6 V or more below vdda
xmb1 nb1 vcmit vsb vsb sg13_hv_pmos w=80u l=2u
xmb2 vcmi vcmi vsb vsb sg13_hv_pmos w=80u l=2u
* mirror: 4/4 um, low gm against the pair's, so that its mismatch adds little offset (16 mismatch draws of
* the cell alone at tt: vcmi - vcmit -1.2 mV mean, 1.3 mV sigma)
xmb3 nb1 nb1 vss vss sg13_hv_nmos w=4u l=4u
xmb4 vcmi nb1 vss vss sg13_hv_nmos w=4u l=4u
* decoupling of the bias lines against switch kickback in the OTAs: 1 pF each (25.8 um square)
xcdn1 vbn1 vss cap_cmim w=25.8u l=25.8u
xcdn2 vbn2 vss cap_cmim w=25.8u l=25.8u
xcdcn vbcn vss cap_cmim w=25.8u l=25.8u
xcdcp vbcp vdda cap_cmim w=25.8u l=25.8u
xcdp1 vbp1 vdda cap_cmim w=25.8u l=25.8u
xcdp2 vbp2 vdda cap_cmim w=25.8u l=25.8u
.ends bias
