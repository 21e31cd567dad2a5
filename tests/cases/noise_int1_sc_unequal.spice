* int1_sc with a Cs1 unit of another size (a garbled case for the noise bench's c1 check)
.subckt int1_sc inp inn refp refn pol polb d db p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vcmi up un vgp vgn
+ x1p x1n vdda vss
XCS1P0 bp ap cap_cmim w=5.72u l=5.72u
XCS1P1 bp ap cap_cmim w=6.00u l=5.72u
XCI1P00 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P01 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P02 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P03 vgp x1p cap_cmim w=5.72u l=5.72u
XCI1P04 vgp x1p cap_cmim w=5.72u l=5.72u
.ends int1_sc
