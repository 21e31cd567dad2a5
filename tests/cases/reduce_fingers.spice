* a small extracted cell, written for tests/test_reduce.py: a pair of two fingers drawn alternately (d and s
* swapped in the second), one single device of another width, a dummy, and two capacitors
.subckt pair a b g vdd
Cw0 a b 1e-16
X0 a g t vdd sg13_hv_pmos ad=1p pd=4u as=3p ps=12u w=8u l=1u pre_layout=0
X1 t g a vdd sg13_hv_pmos ad=2p pd=8u as=1p ps=4u w=8u l=1u pre_layout=0
X2 b g t vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=4u l=1u pre_layout=0
X3 vdd vdd vdd vdd sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=8u l=1u pre_layout=0
Cw1 t vdd 2e-16
.ends pair
