* bias: the OTAs' current and cascode biases from ibias (10 uA sourced from vdda into an NMOS
* diode), and rppd dividers with MIM decoupling for the common-mode levels.
* Densities copy the OTA devices (sizes from `python -m tempbridge.sizing`):
*   vbn1: OTA1 sinks, 9 uA in 7.36/2 um;   vbn2: OTA2 sinks, half that density
*   vbp1: OTA1 PMOS sources, 8 uA in 22/2 um;  vbp2: OTA2, half that density
*   vbcn = VGS(NMOS cascode) + 0.35 V, vbcp = vdda - (|VGS|(PMOS cascode) + 0.35 V): wide-swing,
*   0.35 V across each current source at OTA1's current (more at OTA2's).
* Branches of 2 uA: 10 uA in + 5 x 2 uA + 2 uA divider + 5.5 uA vcmi buffer + 2 x 2 uA vcmo and vcmc
* buffers = 31.5 uA from vdda nominal, 33.7 uA in bias_op at tt (23.0 uA without the buffers): 8.7 uA over
* the architecture's first-cut budget for bias and dividers (section Budgets: 25 uA), some 35 uW at tt on
* top of the 401 uW of the chip without the buffers (the specification's row: 600 uW; the architecture's
* planning total: 450 uW).
* CM levels (fractions of vdda from one string of equal rppd units; the cell alone, 20 us after a 1 us
* power-up at tt, reads 0.4997, 0.4248 and 0.3999 vdda; each level is its tap of the string through a
* unity-gain buffer):
*   vcmc = 0.500 vdda: summer/comparator CM, the middle of both supplies' swing;
*   vcmo = 0.425 vdda (1.28 V at 3.0 V): OTA output CM; +-0.5 V a side stays 0.35 V clear of the
*          sink cascode (~0.6 V) and far from the PMOS loads, and as the reset level of the
*          virtual ground it stays below the PMOS pair's top CM (~1.8 V at 3.0 V, cold);
*   vcmi = 0.400 vdda (1.20 V at 3.0 V): OTA input CM; leaves room for the +-0.2 V shift
*          of CMref - CMin (architecture, section Common modes) under the same top limit.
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
* 3.3 V); a segment of n units is one resistor of n meanders (b = n - 1). Its taps vcmct, vcmot and vcmit
* carry no DC load: each drives the input of its level's buffer (below).
xrtop vdda vcmct vss rppd w=0.5u l=79u b=19
xra vcmct vcmot vss rppd w=0.5u l=79u b=2
xrb vcmot vcmit vss rppd w=0.5u l=79u b=0
xrbot vcmit vss vss rppd w=0.5u l=79u b=15
* Why buffers. In the whole chip (design notes, section Common-mode levels after power-up) the string alone
* met two loads it could not carry: (1) while the integrators are in reset (the wake, idle and every reset)
* their virtual grounds sit at the OTAs' output CM (vcmo), and every clock the top plates of Cs1 and Cs2 and
* the bottom plates of Cs2 go from there to vcmi: about 3 pF x (vcmo - vcmi + the CMFB's offset), 0.3 pC a
* clock at tt, 0.6 to 0.75 uA into vcmi, which held every level 150 to 190 mV high through reset A (394 kOhm
* at vcmi); in operation the same switches carry no net charge. (2) In the first clocks after the supply ramp
* the OTA outputs start about 1 V high, and the CMFB recharge and the summer's top plates put up to 1.4 pC
* on vcmo and vcmc, which the string's ~2 us time constant had not cleared by the end of reset A (15 to 19 mV
* left at cold and fast).
* decoupling of the taps: 1 pF each, split between vdda and vss in the tap's ratio, so that a tap follows
* a supply ramp as the resistors divide it, and holds against the buffers' gate charge as they start
* vcmct: 0.50 pF to vdda, 0.50 pF to vss (cap_cmim at 1.5 fF/um2)
xcuct vcmct vdda cap_cmim w=18.3u l=18.3u
xcdct vcmct vss cap_cmim w=18.3u l=18.3u
* vcmot: 0.425 pF to vdda, 0.575 pF to vss
xcuot vcmot vdda cap_cmim w=16.8u l=16.8u
xcdot vcmot vss cap_cmim w=19.5u l=19.5u
* vcmit: 0.40 pF to vdda, 0.60 pF to vss
xcuit vcmit vdda cap_cmim w=16.3u l=16.3u
xcdit vcmit vss cap_cmim w=20.0u l=20.0u
* decoupling of the levels (the buffers' outputs): 4 pF a level, split between vdda and vss in the ratio
* the divider gives that level (0.500, 0.425, 0.400 vdda, read at the end of a 20 us power-up of this cell
* at tt), so that the capacitors alone already divide a supply ramp before the buffers have their current
* (review R17: a wake of a few clocks). They take each phase's switched charge (some 25 mV at vcmi in reset,
* restored within the phase) and filter clock feedthrough, and they set each buffer's one pole.
* vcmc: 2.00 pF to vdda, 2.00 pF to vss (cap_cmim at 1.5 fF/um2)
xcumc vcmc vdda cap_cmim w=36.5u l=36.5u
xcdmc vcmc vss cap_cmim w=36.5u l=36.5u
* vcmo: 1.70 pF to vdda, 2.30 pF to vss (cap_cmim at 1.5 fF/um2)
xcumo vcmo vdda cap_cmim w=33.7u l=33.7u
xcdmo vcmo vss cap_cmim w=39.2u l=39.2u
* vcmi: 1.60 pF to vdda, 2.40 pF to vss (cap_cmim at 1.5 fF/um2)
xcumi vcmi vdda cap_cmim w=32.7u l=32.7u
xcdmi vcmi vss cap_cmim w=40.0u l=40.0u
* vcmi buffer: a current-mirror OTA in unity gain (vcmit on the pair's non-inverting gate, vcmi on the other),
* one stage whose only high-impedance node is vcmi. It sinks the reset charge: output current 8 x the pair's
* difference, so its output resistance is 2/(8 gm) = 10 kOhm at tt, 15 kOhm at slow (DC sweep of the cell
* alone), and 0.6 to 0.75 uA moves vcmi by 6 to 11 mV. Unity-gain frequency 1.7 to 3.5 MHz on the 4 pF,
* phase margin 56 deg or more over the corners (63 deg with the 1.5 pF of plates switched onto vcmi in p1).
* 16 mismatch draws of the cell alone at tt: vcmi - vcmit -1.5 mV mean, 3.3 mV sigma (a static CM offset,
* the same in both halves). Tried and not kept: a five-transistor buffer (its output resistance is 1/gm of
* the pair, 27 kOhm at slow with a 5 uA tail); a two-stage Miller buffer (0.3 mV at 2 uA), which held vcmi
* 0.6 V low after the supply ramp: the Miller capacitor turned the output device on before the first stage
* had its current.
* tail: 1 uA from vbp2 (OTA2 sources, 2 uA in 11/2 um): 5.5/2 um
xmi0 si vbp2 vdda vdda sg13_hv_pmos w=5.5u l=2u
* pair: 40/2 um each at 0.5 uA, near weak inversion, for the largest gm at the current; bulk on the common
* source (own n-well, no body effect); the source sits 1.04 V (cold) to 1.50 V (fast) below vdda
xmi1 ni1 vcmi si si sg13_hv_pmos w=40u l=2u
xmi2 ni2 vcmit si si sg13_hv_pmos w=40u l=2u
* NMOS diodes 2/3 um at 0.5 uA; xmi6 sinks 8 x ni2's current (16/3 um), xmi5 copies ni1's (2/3 um) into the
* PMOS diode. L = 3 um: at 2 um the mirrors' error (output at vcmi, diodes at VGS) put +2 mV at the input
* and 4.4 mV sigma of mismatch; at 4 um their poles took the phase margin to 51 deg at fast
xmi3 ni1 ni1 vss vss sg13_hv_nmos w=2u l=3u
xmi4 ni2 ni2 vss vss sg13_hv_nmos w=2u l=3u
xmi6 vcmi ni2 vss vss sg13_hv_nmos w=16u l=3u
xmi5 pi ni1 vss vss sg13_hv_nmos w=2u l=3u
* PMOS diode 2/1 um at 0.5 uA, xmi7 sources 8 x its current (16/1 um): at L = 2 um the pole of this mirror
* (the 16 um gate) took the phase margin to 48 deg at fast. At 1 um, xmi7's 2 V against the diode's 0.8 V
* makes it source somewhat more than 8 x (the cell draws 31.5 uA at tt, not 29.5)
xmi8 pi pi vdda vdda sg13_hv_pmos w=2u l=1u
xmi7 vcmi pi vdda vdda sg13_hv_pmos w=16u l=1u
* vcmo and vcmc buffers: five-transistor followers (PMOS pair, NMOS mirror) at 2 uA. Their levels carry no DC
* load, only the start-up charge: 2 uA slews 4 pF at 0.5 V/us, so a level started at either rail is within
* 20 mV 2.6 to 3.6 us after the supply ramp (bias_start, each corner), inside the sequencer's 12-clock wake
* with some 80 % to spare; at 1 uA it took 4.8 to 7.1 us (review R21, R25). The output resistance, 1/gm of
* the pair, sets a time constant of a few tenths of a us on the 4 pF. The pair 20/2 um at 1 uA, near weak
* inversion; the mirror 1/4 um, low gm against the pair's. Phase margin 88 deg or more with the front end's
* loads (stability, each corner).
* tails: 2 uA from vbp2, 11/2 um (OTA2's source density)
xmo0 so vbp2 vdda vdda sg13_hv_pmos w=11u l=2u
xmo1 no vcmot so so sg13_hv_pmos w=20u l=2u
xmo2 vcmo vcmo so so sg13_hv_pmos w=20u l=2u
xmo3 no no vss vss sg13_hv_nmos w=1u l=4u
xmo4 vcmo no vss vss sg13_hv_nmos w=1u l=4u
xmc0 sc vbp2 vdda vdda sg13_hv_pmos w=11u l=2u
xmc1 nc vcmct sc sc sg13_hv_pmos w=20u l=2u
xmc2 vcmc vcmc sc sc sg13_hv_pmos w=20u l=2u
xmc3 nc nc vss vss sg13_hv_nmos w=1u l=4u
xmc4 vcmc nc vss vss sg13_hv_nmos w=1u l=4u
* decoupling of the bias lines against switch kickback in the OTAs: 1 pF each (25.8 um square)
xcdn1 vbn1 vss cap_cmim w=25.8u l=25.8u
xcdn2 vbn2 vss cap_cmim w=25.8u l=25.8u
xcdcn vbcn vss cap_cmim w=25.8u l=25.8u
xcdcp vbcp vdda cap_cmim w=25.8u l=25.8u
xcdp1 vbp1 vdda cap_cmim w=25.8u l=25.8u
xcdp2 vbp2 vdda cap_cmim w=25.8u l=25.8u
.ends bias
