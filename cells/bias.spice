* bias: the OTAs' current and cascode biases from ibias (10 uA sourced from vdda into an NMOS
* diode), and rppd dividers with MIM decoupling for the common-mode levels.
* Densities copy the OTA devices (sizes from `python -m tempbridge.sizing`):
*   vbn1: OTA1 sinks, 9 uA in 7.36/2 um;   vbn2: OTA2 sinks, half that density
*   vbp1: OTA1 PMOS sources, 8 uA in 22/2 um;  vbp2: OTA2, half that density
*   vbcn = VGS(NMOS cascode) + 0.35 V, vbcp = vdda - (|VGS|(PMOS cascode) + 0.35 V): wide-swing,
*   0.35 V across each current source at OTA1's current (more at OTA2's).
* Branches of 2 uA: 10 uA in + 5 x 2 uA + 2 uA divider = 22 uA from vdda (budget 25 uA).
* CM levels (fractions of vdda from one string of equal rppd units; the cell alone, 20 us after a 1 us
* power-up at tt, reads 0.4997, 0.4248 and 0.3999 vdda):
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
* 3.3 V); a segment of n units is one resistor of n meanders (b = n - 1)
xrtop vdda vcmc vss rppd w=0.5u l=79u b=19
xra vcmc vcmo vss rppd w=0.5u l=79u b=2
xrb vcmo vcmi vss rppd w=0.5u l=79u b=0
xrbot vcmi vss vss rppd w=0.5u l=79u b=15
* decoupling: 4 pF a level, split between vdda and vss in the ratio the divider gives that level
* (0.500, 0.425, 0.400 vdda, read at the end of a 20 us power-up of this cell at tt), so that the
* capacitors alone already divide a supply ramp as the resistors do: the levels follow the power-up
* within a few mV instead of settling with the string's ~6 us time constant (review R17: a wake of a
* few clocks). The switched-capacitor charge of a clock still moves a level by less than 0.1 mV, and
* the tap's RC filters clock feedthrough.
* vcmc: 2.00 pF to vdda, 2.00 pF to vss (cap_cmim at 1.5 fF/um2)
xcumc vcmc vdda cap_cmim w=36.5u l=36.5u
xcdmc vcmc vss cap_cmim w=36.5u l=36.5u
* vcmo: 1.70 pF to vdda, 2.30 pF to vss (cap_cmim at 1.5 fF/um2)
xcumo vcmo vdda cap_cmim w=33.7u l=33.7u
xcdmo vcmo vss cap_cmim w=39.2u l=39.2u
* vcmi: 1.60 pF to vdda, 2.40 pF to vss (cap_cmim at 1.5 fF/um2)
xcumi vcmi vdda cap_cmim w=32.7u l=32.7u
xcdmi vcmi vss cap_cmim w=40.0u l=40.0u
* decoupling of the bias lines against switch kickback in the OTAs: 1 pF each (25.8 um square)
xcdn1 vbn1 vss cap_cmim w=25.8u l=25.8u
xcdn2 vbn2 vss cap_cmim w=25.8u l=25.8u
xcdcn vbcn vss cap_cmim w=25.8u l=25.8u
xcdcp vbcp vdda cap_cmim w=25.8u l=25.8u
xcdp1 vbp1 vdda cap_cmim w=25.8u l=25.8u
xcdp2 vbp2 vdda cap_cmim w=25.8u l=25.8u
.ends bias
