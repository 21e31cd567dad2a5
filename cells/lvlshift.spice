* lvlshift: 1.2 V to 3.3 V level shifter (cross-coupled PMOS, wide hv NMOS pull-downs)
* in (vddd domain) -> out = in, outb = !in, both on vdda.
.subckt lvlshift in out outb vddd vdda vss
* input inverter on vddd: kit std cell, gives the complement for the second pull-down
xinv inb in vddd vss sg13g2_inv_1
* pull-downs: hv NMOS, Vgs only 1.08 V at slow; W 4u L 0.45u (Lmin) gives ~130 uA at ss -40 C,
* about 10x the cross-coupled PMOS current at vdda 3.6 V, so the flip completes at every corner
xna na in vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xnb nb inb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
* cross-coupled loads: weak on purpose (W 0.3u, L 1u) so the 1.08 V pull-downs win the fight
xpa na nb vdda vdda sg13_hv_pmos w=0.3u l=1u
xpb nb na vdda vdda sg13_hv_pmos w=0.3u l=1u
* output inverters on vdda restore edges: out from na (out = in), outb from nb
xpo out na vdda vdda sg13_hv_pmos w=2u l=0.4u
xno out na vss vss sg13_hv_nmos w=1u l=0.45u
xpob outb nb vdda vdda sg13_hv_pmos w=2u l=0.4u
xnob outb nb vss vss sg13_hv_nmos w=1u l=0.45u
* wire loads (estimate: ~10 um of M1/M2 each)
cwna na vss 2f
cwnb nb vss 2f
* outputs run to the next gate (~20 um); one of clkgen's clock shifters leaves outb to its wire alone
cwo out vss 3f
cwob outb vss 3f
.ends lvlshift
