* schematic of the pair, its nmos drawn source first
.subckt pair d g s
+ b
XM1 s g d b sg13_hv_nmos w=60u l=0.5u ng=3 m=1
XM2 d g s b sg13_hv_pmos w=10u l=0.5u ng=1 m=1
XC1 d s cap_cmim w=10e-6 l=10e-6 m=1
.ends
