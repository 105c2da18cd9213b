* three fingers of one device, one of them flipped, a lone device and a dummy
.subckt pair d g s b
X0 d g s b sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=20u l=0.5u pre_layout=0
X1 s g d b sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=20u l=0.5u pre_layout=0
X2 d g s b sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=20u l=0.5u pre_layout=0
X3 d g s b sg13_hv_pmos ad=1p pd=2u as=1p ps=2u w=10u l=0.5u pre_layout=0
X5 b b b b sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=20u l=0.5u pre_layout=0
X4 d s cap_cmim l=10u w=10u
C0 d s 2.5e-15
.ends pair
