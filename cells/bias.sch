v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 -400 0 0 {name=p3 lab=iref}
C {opin.sym} 300 -400 0 0 {name=p4 lab=ib_amp}
C {opin.sym} 400 -400 0 0 {name=p5 lab=ib_ab}
C {opin.sym} 500 -400 0 0 {name=p6 lab=ib_cmp}
C {opin.sym} 600 -400 0 0 {name=p7 lab=ib_sense}
C {opin.sym} 700 -400 0 0 {name=p8 lab=ib_dac}
T {reference diode and five 1:1 sinks} -20 -150 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4 um for 2% over 0.5 to 2.5 V, vov 0.2 V} 60 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 0 0 0 {name=M2 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l5 lab=ib_amp}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l7 lab=iref}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=M3 l=4u w=4.8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=ib_ab}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {0.6 of iref, the class-AB point of the efficiency sweep} 460 20 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M4 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=ib_cmp}
C {lab_pin.sym} 620 30 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l15 lab=iref}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=M5 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 lab=ib_sense}
C {lab_pin.sym} 820 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=iref}
C {lab_pin.sym} 820 0 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=M6 l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l21 lab=ib_dac}
C {lab_pin.sym} 1020 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l23 lab=iref}
C {lab_pin.sym} 1020 0 0 0 {name=l24 lab=vss}
