* summer: passive charge summer of tempbridge's feedforward path, y = u + a1*x1 + a2*x2, a1 = 5, a2 = 4
* (the coefficient scaling, python/tempbridge/scaling.py: a1*c1 = 2, a2*c1*c2 = 1 with c1 = 0.4, c2 = 0.625).
* p2: the top plates (sp, sn) are reset to vcmc and each bottom plate sits on the OTHER side's signal;
* p1: each bottom plate moves to its own side's signal, so that
*   V(sp) - V(sn) = 2*(Cu*u + Cx1*x1 + Cx2*x2) / (Cu + Cx1 + Cx2 + Cpar)
* (differential sampling: the signals' common modes cancel, the summer's CM is vcmc). x1 and x2 are held in p1 and
* their values at the end of p2 are those of p1, so the comparator at pc (late in p1) sees y[n] of the plan.
* The comparator only takes the sign, so the gain of 2/(10 units + parasitics) does not matter.
* Capacitors: 50 fF cap_cmim units (5.72 um square): Cu = 1 unit, Cx1 = 5 units, Cx2 = 4 units a side (1 : a1 : a2),
* one instance a unit; top plates (PLUS) on sp/sn, the comparator's inputs. Switches: transmission gates NMOS
* 1/0.45 um, PMOS 2/0.4 um (about 2 kOhm; with 0.45 pF a side tau ~1 ns). Wire loads cw* are estimates.
.subckt summer up un x1p x1n x2p x2n p1 p1b p2 p2b vcmc sp sn vdda vss

* ---- p side bottom plates: bu_p (u), bx1_p (x1), bx2_p (x2) ----
XMUP1N up p1 bup vss sg13_hv_nmos w=1u l=0.45u
XMUP1P up p1b bup vdda sg13_hv_pmos w=2u l=0.4u
XMUP2N un p2 bup vss sg13_hv_nmos w=1u l=0.45u
XMUP2P un p2b bup vdda sg13_hv_pmos w=2u l=0.4u
XMXP1N x1p p1 bx1p vss sg13_hv_nmos w=1u l=0.45u
XMXP1P x1p p1b bx1p vdda sg13_hv_pmos w=2u l=0.4u
XMXP2N x1n p2 bx1p vss sg13_hv_nmos w=1u l=0.45u
XMXP2P x1n p2b bx1p vdda sg13_hv_pmos w=2u l=0.4u
XMYP1N x2p p1 bx2p vss sg13_hv_nmos w=1u l=0.45u
XMYP1P x2p p1b bx2p vdda sg13_hv_pmos w=2u l=0.4u
XMYP2N x2n p2 bx2p vss sg13_hv_nmos w=1u l=0.45u
XMYP2P x2n p2b bx2p vdda sg13_hv_pmos w=2u l=0.4u
* top plate reset to vcmc in p2
XMTPN vcmc p2 sp vss sg13_hv_nmos w=1u l=0.45u
XMTPP vcmc p2b sp vdda sg13_hv_pmos w=2u l=0.4u
XCUP00 sp bup cap_cmim w=5.72u l=5.72u
XCX1P00 sp bx1p cap_cmim w=5.72u l=5.72u
XCX1P01 sp bx1p cap_cmim w=5.72u l=5.72u
XCX1P02 sp bx1p cap_cmim w=5.72u l=5.72u
XCX1P03 sp bx1p cap_cmim w=5.72u l=5.72u
XCX1P04 sp bx1p cap_cmim w=5.72u l=5.72u
XCX2P00 sp bx2p cap_cmim w=5.72u l=5.72u
XCX2P01 sp bx2p cap_cmim w=5.72u l=5.72u
XCX2P02 sp bx2p cap_cmim w=5.72u l=5.72u
XCX2P03 sp bx2p cap_cmim w=5.72u l=5.72u

* ---- n side: mirror ----
XMUN1N un p1 bun vss sg13_hv_nmos w=1u l=0.45u
XMUN1P un p1b bun vdda sg13_hv_pmos w=2u l=0.4u
XMUN2N up p2 bun vss sg13_hv_nmos w=1u l=0.45u
XMUN2P up p2b bun vdda sg13_hv_pmos w=2u l=0.4u
XMXN1N x1n p1 bx1n vss sg13_hv_nmos w=1u l=0.45u
XMXN1P x1n p1b bx1n vdda sg13_hv_pmos w=2u l=0.4u
XMXN2N x1p p2 bx1n vss sg13_hv_nmos w=1u l=0.45u
XMXN2P x1p p2b bx1n vdda sg13_hv_pmos w=2u l=0.4u
XMYN1N x2n p1 bx2n vss sg13_hv_nmos w=1u l=0.45u
XMYN1P x2n p1b bx2n vdda sg13_hv_pmos w=2u l=0.4u
XMYN2N x2p p2 bx2n vss sg13_hv_nmos w=1u l=0.45u
XMYN2P x2p p2b bx2n vdda sg13_hv_pmos w=2u l=0.4u
XMTNN vcmc p2 sn vss sg13_hv_nmos w=1u l=0.45u
XMTNP vcmc p2b sn vdda sg13_hv_pmos w=2u l=0.4u
XCUN00 sn bun cap_cmim w=5.72u l=5.72u
XCX1N00 sn bx1n cap_cmim w=5.72u l=5.72u
XCX1N01 sn bx1n cap_cmim w=5.72u l=5.72u
XCX1N02 sn bx1n cap_cmim w=5.72u l=5.72u
XCX1N03 sn bx1n cap_cmim w=5.72u l=5.72u
XCX1N04 sn bx1n cap_cmim w=5.72u l=5.72u
XCX2N00 sn bx2n cap_cmim w=5.72u l=5.72u
XCX2N01 sn bx2n cap_cmim w=5.72u l=5.72u
XCX2N02 sn bx2n cap_cmim w=5.72u l=5.72u
XCX2N03 sn bx2n cap_cmim w=5.72u l=5.72u

* ---- estimated wire loads: the summing nodes run to the comparator (10 fF), bottom plates 2 fF ----
cwsp sp vss 10f
cwsn sn vss 10f
cwbup bup vss 2f
cwbun bun vss 2f
cwbx1p bx1p vss 2f
cwbx1n bx1n vss 2f
cwbx2p bx2p vss 2f
cwbx2n bx2n vss 2f
.ends summer
