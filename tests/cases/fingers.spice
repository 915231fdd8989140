* parallel fingers in two subcircuits
.subckt pair a b gnd
X0 a g s b sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X1 s g a b sg13_lv_pmos ad=2p pd=10.4u as=1.8p ps=10.3u w=10u l=0.13u pre_layout=0
X2 a g s b sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X3 a g s b sg13_lv_pmos ad=1p pd=5.38u as=1p ps=5.38u w=5u l=0.13u pre_layout=0
X4 a g s b sg13_lv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.5u pre_layout=0
X5 a g s gnd sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u pre_layout=0
X6 a b gnd rppd l=5.8u w=0.5u b=0
C0 a gnd 1.5f
.ends pair
.subckt other a gnd
X0 a a gnd gnd sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X1 a a gnd gnd sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
.ends other
