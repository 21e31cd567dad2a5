* int1_sc_c1: integrator 1's coefficient c1 = Cs1/Ci1 of each side, int1_sc alone, from the charges it delivers
* The switches stand as in the integrating path with the sampling switch closed: p1 and p2e high (input switch and
* top-plate switch closed), p1e and rst low, pol = 0 (inp -> up, inn -> un), d = db = 0 (no reference switch).
* The virtual grounds vgp and vgn are held at their DC level by bench sources vvgp and vvgn, whose currents are the
* charges delivered. A 10 kHz AC signal of 1 V is put on inp and inn in opposite phase (through 1 kOhm), then on x1p
* and x1n: c1 of a side is the current into its virtual ground per volt on its sampling plate's input over the same
* per volt on its integrating plate's output, so every wiring capacitance that adds to either path counts.
* Known answer: 10 units over 25 units of one cap_cmim, 0.4, plus what the wiring adds to either. Prints c1p, c1n.
vdda vdda 0 {vdd}
vpol pol 0 0
vpolb polb 0 {vdd}
vd d 0 0
vdb db 0 0
vp1 p1 0 {vdd}
vp1b p1b 0 0
vp1e p1e 0 0
vp1eb p1eb 0 {vdd}
vp2 p2 0 0
vp2b p2b 0 {vdd}
vp2e p2e 0 {vdd}
vp2eb p2eb 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vrefp refp 0 {0.5*vdd + 0.5}
vrefn refn 0 {0.5*vdd - 0.5}
vvcmi vcmi 0 {0.4*vdd}
* inputs at the bridge's common mode, through its source resistance
vinp inps 0 dc {0.5*vdd} ac 0
vinn inns 0 dc {0.5*vdd} ac 0
rinp inps inp 1k
rinn inns inn 1k
* virtual grounds held at vcmi; the OTA's outputs driven at their common mode
vvgp vgp 0 {0.4*vdd}
vvgn vgn 0 {0.4*vdd}
vx1p x1p 0 dc {0.41*vdd} ac 0
vx1n x1n 0 dc {0.41*vdd} ac 0
xdut inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi up un vgp vgn x1p x1n vdda 0 int1_sc
.control
set num_threads=1
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter @vinn[acphase] = 180
ac lin 1 10k 10k
let qsp = mag(i(vvgp)/v(inp))
let qsn = mag(i(vvgn)/v(inn))
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vx1p[acmag] = 1
alter @vx1n[acmag] = 1
alter @vx1n[acphase] = 180
ac lin 1 10k 10k
let qip = mag(i(vvgp)/v(x1p))
let qin = mag(i(vvgn)/v(x1n))
let c1p = ac1.qsp/qip
let c1n = ac1.qsn/qin
echo "c1p = $&c1p"
echo "c1n = $&c1n"
.endc
.end
