* ota: fully differential folded-cascode OTA with switched-capacitor common-mode feedback.
* One design serves both integrators; the bias cell sets its current (OTA1: vbp1/vbn1, 52 uA;
* OTA2: vbp2/vbn2, half the current density, 26 uA). Sizes from `python -m tempbridge.sizing`
* (gm/ID tables at tt, 27 C, |VDS| = 1.65 V); currents quoted are OTA1's.
*
* Signal path: PMOS pair M1/M2 (inp raises outp), NMOS sinks M4*/M5* fold the signal into the NMOS
* cascodes M6/M7, PMOS cascoded sources M8..M11 load the outputs (wide-swing: the cascode gate
* voltages vbcp/vbcn leave ~0.35 V across each current source).
* CMFB: sense capacitors Cs* from outp/outn to cmsense; refresh capacitors Cr* are charged to
* vcmo (output side) and vbn (gate side) in p2 and set in parallel with Cs* in p1. The gate of the
* CM-controlled half of the sinks is cmctl; cmsense and cmctl are joined one level up, so a bench
* can open the CM loop there. cmrst (clkgen's cmrsth: the sequencer's wake line, high while its
* rst_n is low and through the wake, gated by the phases so that it acts only in the non-overlap
* gaps of the running clock) lifts the sense plates off the outputs, puts them at vcmo and cmsense
* at vbn: every CMFB capacitor is recharged to its rest value (vcmo - vbn) whatever the outputs do,
* and when cmrst falls the CM loop returns the outputs to vcmo. The CM loop is open only in those
* gaps, where no switch of the integrators samples the outputs. The integrators' resets (rst) do not
* touch the CMFB: the CM loop stays closed through them, so the outputs, and in reset the virtual
* grounds shorted to them, sit at vcmo (plus the CMFB's own offset).
* Switches: transmission gates on the output side (0.7..2.1 V), single NMOS on the gate side
* (~0.8 V). Wire loads cw* are estimates for the schematic.
.subckt ota inp inn outp outn cmsense cmctl vcmo vbp vbcp vbcn vbn p1 p1b p2 p2b cmrst cmrstb vdda vss

* input pair: 14 uA each, L = 1 um, W = 64 um: WL = 64 um2 (offset 4.5 mV*um / 8 um = 0.56 mV
* sigma; gm/ID 12.5 alone would give W = 59 um), gm/ID ~12.8, gm ~180 uS; bulk tied to the common
* source for input CM headroom
xm1 fn inp tail tail sg13_hv_pmos w=64u l=1u ng=8
xm2 fp inn tail tail sg13_hv_pmos w=64u l=1u ng=8
* tail: 28 uA (slew: the whole tail current reaches the load in a step), gm/ID 8,
* L = 2 um, W = 28/12 x 33 um = 77 um (same density as M10/M11 on vbp), |VGS| 0.86 V
xm3 tail vbp vdda vdda sg13_hv_pmos w=77u l=2u ng=7

* folding sinks: 26 uA a side (14 uA from the pair + 12 uA of the cascode branch) in two equal
* halves, gm/ID 8, L = 2 um, W = 7.36 * 13/9 = 10.63 um for 13 uA (gm/gds 250); half a side on
* vbn, half on cmctl
xm4a fn vbn vss vss sg13_hv_nmos w=10.63u l=2u
xm4b fn cmctl vss vss sg13_hv_nmos w=10.63u l=2u
xm5a fp vbn vss vss sg13_hv_nmos w=10.63u l=2u
xm5b fp cmctl vss vss sg13_hv_nmos w=10.63u l=2u
* NMOS cascodes: 12 uA, gm/ID 16, L = 0.45 um (ft 1.9 GHz: folding pole well above the crossover),
* W = 6.6 * 1.5 = 9.9 um, gm = 190 uS
xm6 outn vbcn fn vss sg13_hv_nmos w=9.9u l=0.45u
xm7 outp vbcn fp vss sg13_hv_nmos w=9.9u l=0.45u
* PMOS cascodes: 12 uA, gm/ID 10, L = 1 um, W = 1.5 x 18 = 27 um (gm/gds 1000)
xm8 outn vbcp pn vdda sg13_hv_pmos w=27u l=1u ng=3
xm9 outp vbcp pp vdda sg13_hv_pmos w=27u l=1u ng=3
* PMOS sources: 12 uA, gm/ID 8 (low gm: low noise), L = 2 um, W = 1.5 x 22 = 33 um
xm10 pn vbp vdda vdda sg13_hv_pmos w=33u l=2u ng=3
xm11 pp vbp vdda vdda sg13_hv_pmos w=33u l=2u ng=3

* CMFB sense capacitors: 100 fF each (8.2 x 8.2 um cap_cmim, 1.5 fF/um2): 3x the cmctl gate load
* of ~60 fF keeps the CM sense gain near 0.75 and loads each output by less than 0.1 pF. Their
* output plates sap/san reach the outputs through TGs that cmrst opens (N 2/0.45, P 4/0.4: ~5 kOhm
* with 100 fF is a 0.5 ns pole, far above the CM crossover)
xcsp sap cmsense cap_cmim w=8.2u l=8.2u
xcsn san cmsense cap_cmim w=8.2u l=8.2u
xstpn sap cmrstb outp vss sg13_hv_nmos w=2u l=0.45u
xstpp sap cmrst outp vdda sg13_hv_pmos w=4u l=0.4u
xstnn san cmrstb outn vss sg13_hv_nmos w=2u l=0.45u
xstnp san cmrst outn vdda sg13_hv_pmos w=4u l=0.4u
* cmrst: sense plates to vcmo (TG N 1/0.45, P 2/0.4), cmsense (and so cmctl) to vbn (N 1/0.45): the
* capacitors take their rest charge (vcmo - vbn) without any OTA current reaching the vcmo divider
xsrstpn sap cmrst vcmo vss sg13_hv_nmos w=1u l=0.45u
xsrstpp sap cmrstb vcmo vdda sg13_hv_pmos w=2u l=0.4u
xsrstnn san cmrst vcmo vss sg13_hv_nmos w=1u l=0.45u
xsrstnp san cmrstb vcmo vdda sg13_hv_pmos w=2u l=0.4u
xsrstc cmsense cmrst vbn vss sg13_hv_nmos w=1u l=0.45u
* refresh capacitors: 50 fF each (5.8 x 5.8 um): half of Cs, so a CM error decays by ~1/3 per clock
xcrp rpa rpb cap_cmim w=5.8u l=5.8u
xcrn rna rnb cap_cmim w=5.8u l=5.8u
* p2: refresh to (vcmo, vbn); output side TG N 1/0.45, P 2/0.4 (minimum-size: 50 fF settles in ns)
xsrp2n rpa p2 vcmo vss sg13_hv_nmos w=1u l=0.45u
xsrp2p rpa p2b vcmo vdda sg13_hv_pmos w=2u l=0.4u
xsrn2n rna p2 vcmo vss sg13_hv_nmos w=1u l=0.45u
xsrn2p rna p2b vcmo vdda sg13_hv_pmos w=2u l=0.4u
xsrpbn rpb p2 vbn vss sg13_hv_nmos w=1u l=0.45u
xsrnbn rnb p2 vbn vss sg13_hv_nmos w=1u l=0.45u
* p1: refresh capacitors in parallel with the sense capacitors; same switch sizes
xsrp1n rpa p1 sap vss sg13_hv_nmos w=1u l=0.45u
xsrp1p rpa p1b sap vdda sg13_hv_pmos w=2u l=0.4u
xsrn1n rna p1 san vss sg13_hv_nmos w=1u l=0.45u
xsrn1p rna p1b san vdda sg13_hv_pmos w=2u l=0.4u
xsrpsn rpb p1 cmsense vss sg13_hv_nmos w=1u l=0.45u
xsrnsn rnb p1 cmsense vss sg13_hv_nmos w=1u l=0.45u

* estimated wire loads
cwfn fn vss 5f
cwfp fp vss 5f
cwop outp vss 10f
cwon outn vss 10f
cwtl tail vss 5f
cwcm cmsense vss 3f
.ends ota
