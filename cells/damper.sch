v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -800 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -800 0 0 {name=p2 lab=vss}
C {ipin.sym} 160 -800 0 0 {name=p3 lab=en}
C {ipin.sym} 400 -800 0 0 {name=p6 lab=snub}
C {iopin.sym} 240 -800 0 0 {name=p4 lab=sw}
C {iopin.sym} 320 -800 0 0 {name=p5 lab=out}
T {gate drive, on while en is low} 0 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -400 0 0 {name=MPI l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -400 0 0 {name=l2 lab=en}
C {lab_pin.sym} 320 -370 0 0 {name=l3 lab=enb}
C {lab_pin.sym} 320 -400 0 0 {name=l4 lab=vdd}
T {holds the NMOS gate against sw kicks} 360.0 -355.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -200 0 0 {name=MNI l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=enb}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=low}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vss}
T {source on the lower of vss and x} 360.0 -155.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MPB l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 880 -400 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 920 -370 0 0 {name=l11 lab=enp}
C {lab_pin.sym} 920 -400 0 0 {name=l12 lab=vdd}
T {drives the PMOS gate, so no sw kick reaches en} 960.0 -355.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MNB l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l13 lab=enp}
C {lab_pin.sym} 880 -200 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 920 -170 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 -200 0 0 {name=l16 lab=vss}
T {series resistor and transmission gate} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R1 w=4e-6 l=4.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 0 {name=l17 lab=sw}
C {lab_pin.sym} 0 330 0 0 {name=l18 lab=x}
T {300 ohm of the 450, keeps the total flat with vout} 40.0 345.0 0 0 0.2 0.2 {}
T {on the sw side, so the swing of sw beyond the rails drops across it} 40.0 375.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN l=0.6u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l19 lab=x}
C {lab_pin.sym} 580 300 0 0 {name=l20 lab=enb}
C {lab_pin.sym} 620 330 0 0 {name=l21 lab=out}
C {lab_pin.sym} 620 300 0 0 {name=l22 lab=vss}
T {gate alone 80 to 180 ohm over vout and the corners} 660.0 345.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MP l=0.5u w=64u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 0 {name=l23 lab=x}
C {lab_pin.sym} 1180 300 0 0 {name=l24 lab=enp}
C {lab_pin.sym} 1220 330 0 0 {name=l25 lab=out}
C {lab_pin.sym} 1220 300 0 0 {name=l26 lab=vdd}
T {off-state gate level} 1800 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -400 0 0 {name=MNL1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l27 lab=low}
C {lab_pin.sym} 2080 -400 0 0 {name=l28 lab=x}
C {lab_pin.sym} 2120 -370 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 2120 -400 0 0 {name=l30 lab=vss}
T {ties low to vss while x is high} 2160.0 -355.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -200 0 0 {name=MNL2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l31 lab=low}
C {lab_pin.sym} 2080 -200 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 2120 -170 0 0 {name=l33 lab=x}
C {lab_pin.sym} 2120 -200 0 0 {name=l34 lab=vss}
T {follows x below vss, so the off NMOS keeps its gate near its source} 2160.0 -155.0 0 0 0.2 0.2 {}
T {snubber, closed from the stop's decision} 2700 -640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -400 0 0 {name=MPSI l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -370 0 0 {name=l35 lab=snubb}
C {lab_pin.sym} 2820 -430 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2780 -400 0 0 {name=l37 lab=snub}
C {lab_pin.sym} 2820 -400 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -200 0 0 {name=MNSI l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 0 {name=l39 lab=snubb}
C {lab_pin.sym} 2820 -170 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 2780 -200 0 0 {name=l41 lab=snub}
C {lab_pin.sym} 2820 -200 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -400 0 0 {name=MPSG l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -370 0 0 {name=l43 lab=snubg}
C {lab_pin.sym} 3420 -430 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 3380 -400 0 0 {name=l45 lab=snubb}
C {lab_pin.sym} 3420 -400 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -200 0 0 {name=MNSG l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -230 0 0 {name=l47 lab=snubg}
C {lab_pin.sym} 3420 -170 0 0 {name=l48 lab=low}
C {lab_pin.sym} 3380 -200 0 0 {name=l49 lab=snubb}
C {lab_pin.sym} 3420 -200 0 0 {name=l50 lab=vss}
T {returns to low, as MNI does} 3460.0 -155.0 0 0 0.2 0.2 {}
T {snubber resistor and transmission gate} 1800 40 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=RS w=8e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 0 {name=l51 lab=sw}
C {lab_pin.sym} 1800 330 0 0 {name=l52 lab=xs}
T {about 80 ohm, the snubber 120 to 190 ohm alone over vout and the corners} 1860.0 345.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MNS l=0.6u w=64u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l53 lab=xs}
C {lab_pin.sym} 2420 330 0 0 {name=l54 lab=out}
C {lab_pin.sym} 2380 300 0 0 {name=l55 lab=snubg}
C {lab_pin.sym} 2420 300 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 300 0 0 {name=MPS l=0.5u w=128u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 330 0 0 {name=l57 lab=out}
C {lab_pin.sym} 3020 270 0 0 {name=l58 lab=xs}
C {lab_pin.sym} 2980 300 0 0 {name=l59 lab=snubb}
C {lab_pin.sym} 3020 300 0 0 {name=l60 lab=vdd}
T {with MNS, about three times the damper's conductance} 3060.0 345.0 0 0 0.2 0.2 {}
