v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -1200 0 0 {name=p2 lab=vss}
C {ipin.sym} 160 -1200 0 0 {name=p3 lab=in}
C {ipin.sym} 240 -1200 0 0 {name=p4 lab=en}
C {ipin.sym} 320 -1200 0 0 {name=p5 lab=sw}
C {opin.sym} 400 -1200 0 0 {name=p6 lab=gp}
C {opin.sym} 480 -1200 0 0 {name=p7 lab=gn}
T {input and enable} 0 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -800 0 0 {name=MPI l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 280 -800 0 0 {name=l2 lab=in}
C {lab_pin.sym} 320 -770 0 0 {name=l3 lab=inb}
C {lab_pin.sym} 320 -800 0 0 {name=l4 lab=vdd}
T {15 fF on the comparator} 360.0 -755.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -600 0 0 {name=MNI l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -630 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 280 -600 0 0 {name=l6 lab=in}
C {lab_pin.sym} 320 -570 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 320 -600 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -800 0 0 {name=MPE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -830 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 880 -800 0 0 {name=l10 lab=en}
C {lab_pin.sym} 920 -770 0 0 {name=l11 lab=enb}
C {lab_pin.sym} 920 -800 0 0 {name=l12 lab=vdd}
T {en buffered, gate kicks stay off the shifter} 960.0 -755.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -600 0 0 {name=MNE l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -630 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 880 -600 0 0 {name=l14 lab=en}
C {lab_pin.sym} 920 -570 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 920 -600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -800 0 0 {name=MPE2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1480 -800 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 1520 -770 0 0 {name=l19 lab=enbuf}
C {lab_pin.sym} 1520 -800 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -600 0 0 {name=MNE2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l21 lab=enbuf}
C {lab_pin.sym} 1480 -600 0 0 {name=l22 lab=enb}
C {lab_pin.sym} 1520 -570 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 -600 0 0 {name=l24 lab=vss}
T {PMOS turn-on gate, waits for gn low} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MPX1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l26 lab=inb}
C {lab_pin.sym} 320 30 0 0 {name=l27 lab=xp1}
C {lab_pin.sym} 320 0 0 0 {name=l28 lab=vdd}
T {stack of three, 12 um each} 360.0 45.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MPX2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=xp1}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=enb}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=xp2}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 400 0 0 {name=MPX3 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l33 lab=xp2}
C {lab_pin.sym} 280 400 0 0 {name=l34 lab=gn}
C {lab_pin.sym} 320 430 0 0 {name=l35 lab=xp}
C {lab_pin.sym} 320 400 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNX1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 880 0 0 0 {name=l38 lab=inb}
C {lab_pin.sym} 920 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 200 0 0 {name=MNX2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l41 lab=xp}
C {lab_pin.sym} 880 200 0 0 {name=l42 lab=enb}
C {lab_pin.sym} 920 230 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 920 200 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 400 0 0 {name=MNX3 l=0.6u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l45 lab=xp}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=gn}
C {lab_pin.sym} 920 430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=vss}
T {strong sense device, threshold near the power NMOS Vth} 960.0 445.0 0 0 0.2 0.2 {}
T {PMOS gate driver, taper 5} 0 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=MPP1 l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 320 830 0 0 {name=l51 lab=p1}
C {lab_pin.sym} 320 800 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1000 0 0 {name=MNP1 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 970 0 0 {name=l53 lab=p1}
C {lab_pin.sym} 280 1000 0 0 {name=l54 lab=xp}
C {lab_pin.sym} 320 1030 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 320 1000 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 800 0 0 {name=MPP2 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 880 800 0 0 {name=l58 lab=p1}
C {lab_pin.sym} 920 830 0 0 {name=l59 lab=p2}
C {lab_pin.sym} 920 800 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1000 0 0 {name=MNP2 l=0.6u w=45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l61 lab=p2}
C {lab_pin.sym} 880 1000 0 0 {name=l62 lab=p1}
C {lab_pin.sym} 920 1030 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 920 1000 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 800 0 0 {name=MPP3 l=0.5u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1520 830 0 0 {name=l67 lab=gp}
C {lab_pin.sym} 1520 800 0 0 {name=l68 lab=vdd}
T {edges of 0.5 ns into 8 pF at 3.0 V cold} 1560.0 845.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1000 0 0 {name=MNP3 l=0.6u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
T {240 um, holds the PMOS turn-on edge under 0.5 ns with the gp sense on gp} 1560.0 1045.0 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 970 0 0 {name=l69 lab=gp}
C {lab_pin.sym} 1480 1000 0 0 {name=l70 lab=p2}
C {lab_pin.sym} 1520 1030 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1520 1000 0 0 {name=l72 lab=vss}
T {NMOS arming, in low and en high} 2100 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -800 0 0 {name=MPR1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -830 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 2380 -800 0 0 {name=l74 lab=inb}
C {lab_pin.sym} 2420 -770 0 0 {name=l75 lab=armb}
C {lab_pin.sym} 2420 -800 0 0 {name=l76 lab=vdd}
T {off the timing path, arms about 0.7 ns before gp rises} 2460.0 -755.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -800 0 0 {name=MPR2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -830 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 2980 -800 0 0 {name=l78 lab=enbuf}
C {lab_pin.sym} 3020 -770 0 0 {name=l79 lab=armb}
C {lab_pin.sym} 3020 -800 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -600 0 0 {name=MNR1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l81 lab=armb}
C {lab_pin.sym} 2380 -600 0 0 {name=l82 lab=inb}
C {lab_pin.sym} 2420 -570 0 0 {name=l83 lab=ar1}
C {lab_pin.sym} 2420 -600 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -600 0 0 {name=MNR2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -630 0 0 {name=l85 lab=ar1}
C {lab_pin.sym} 2980 -600 0 0 {name=l86 lab=enbuf}
C {lab_pin.sym} 3020 -570 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 3020 -600 0 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 -800 0 0 {name=MPR3 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -830 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 3580 -800 0 0 {name=l90 lab=armb}
C {lab_pin.sym} 3620 -770 0 0 {name=l91 lab=armed}
C {lab_pin.sym} 3620 -800 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -600 0 0 {name=MNR3 l=0.6u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -630 0 0 {name=l93 lab=armed}
C {lab_pin.sym} 3580 -600 0 0 {name=l94 lab=armb}
C {lab_pin.sym} 3620 -570 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 3620 -600 0 0 {name=l96 lab=vss}
T {drives 96 um of arm device} 3660.0 -555.0 0 0 0.2 0.2 {}
T {switch node sense, high below a third of vdd} 4300 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4400 -800 0 0 {name=R1 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 -830 0 0 {name=l97 lab=sw}
C {lab_pin.sym} 4400 -770 0 0 {name=l98 lab=sws}
T {2 kohm into the clamps, so sws stays above -1.2 V while sw is at -1.7 V} 4440.0 -755.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 -400 0 0 {name=MCN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4420 -430 0 0 {name=l99 lab=sws}
C {lab_pin.sym} 4380 -400 0 0 {name=l100 lab=vss}
C {lab_pin.sym} 4420 -370 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 4420 -400 0 0 {name=l102 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 -200 0 0 {name=MCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4420 -230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 4380 -200 0 0 {name=l104 lab=vdd}
C {lab_pin.sym} 4420 -170 0 0 {name=l105 lab=sws}
C {lab_pin.sym} 4420 -200 0 0 {name=l106 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 5000 -800 0 0 {name=MPS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5020 -830 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 4980 -800 0 0 {name=l108 lab=sws}
C {lab_pin.sym} 5020 -770 0 0 {name=l109 lab=swl}
C {lab_pin.sym} 5020 -800 0 0 {name=l110 lab=vdd}
T {1 um against 4 um, trips at 1.06 to 1.15 V over the corners} 5060.0 -755.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5600 -800 0 0 {name=MPSE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -830 0 0 {name=l111 lab=vdd}
C {lab_pin.sym} 5580 -800 0 0 {name=l112 lab=enbuf}
C {lab_pin.sym} 5620 -770 0 0 {name=l113 lab=swl}
C {lab_pin.sym} 5620 -800 0 0 {name=l114 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 -600 0 0 {name=MNS l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -630 0 0 {name=l115 lab=swl}
C {lab_pin.sym} 4980 -600 0 0 {name=l116 lab=sws}
C {lab_pin.sym} 5020 -570 0 0 {name=l117 lab=sw1}
C {lab_pin.sym} 5020 -600 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 -600 0 0 {name=MNSE l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5620 -630 0 0 {name=l119 lab=sw1}
C {lab_pin.sym} 5580 -600 0 0 {name=l120 lab=enbuf}
C {lab_pin.sym} 5620 -570 0 0 {name=l121 lab=vss}
C {lab_pin.sym} 5620 -600 0 0 {name=l122 lab=vss}
T {off while disabled, when sw sits at vout} 5660.0 -555.0 0 0 0.2 0.2 {}
T {NMOS turn-on gate, gp past its trip or sw low} 2100 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 0 0 0 {name=MPA l=0.5u w=60u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 2380 0 0 0 {name=l124 lab=armed}
C {lab_pin.sym} 2420 30 0 0 {name=l125 lab=n2}
C {lab_pin.sym} 2420 0 0 0 {name=l126 lab=vdd}
T {lifts n2 once the arm drops, which turns the NMOS off} 2460.0 45.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 0 0 0 {name=MPG l=0.5u w=240u ng=24 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 2980 0 0 0 {name=l128 lab=gp}
C {lab_pin.sym} 3020 30 0 0 {name=l129 lab=n2}
C {lab_pin.sym} 3020 0 0 0 {name=l130 lab=vdd}
T {240 um against 36 um, trips at gp near vdd - 1.4 V} 3060.0 45.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 0 0 {name=MNG l=0.6u w=36u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 170 0 0 {name=l131 lab=n2}
C {lab_pin.sym} 2980 200 0 0 {name=l132 lab=gp}
C {lab_pin.sym} 3020 230 0 0 {name=l133 lab=k}
C {lab_pin.sym} 3020 200 0 0 {name=l134 lab=vss}
T {n2 and gn edges add 0.25 ns, so gn rises after gp passes vdd - 0.5 V} 3060.0 245.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=MNW l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 0 {name=l135 lab=n2}
C {lab_pin.sym} 3580 200 0 0 {name=l136 lab=swl}
C {lab_pin.sym} 3620 230 0 0 {name=l137 lab=k}
C {lab_pin.sym} 3620 200 0 0 {name=l138 lab=vss}
T {backstop, weak against MPG while gp is low} 3660.0 245.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 400 0 0 {name=MNA l=0.6u w=96u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 370 0 0 {name=l139 lab=k}
C {lab_pin.sym} 2980 400 0 0 {name=l140 lab=armed}
C {lab_pin.sym} 3020 430 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 3020 400 0 0 {name=l142 lab=vss}
T {NMOS gate driver} 2100 640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 800 0 0 {name=MPN3 l=0.5u w=340u ng=34 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 770 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 3580 800 0 0 {name=l144 lab=n2}
C {lab_pin.sym} 3620 830 0 0 {name=l145 lab=gn}
C {lab_pin.sym} 3620 800 0 0 {name=l146 lab=vdd}
T {edges of 0.5 ns into 4.5 pF at 3.0 V cold, NMOS holds gn under sw edges} 3660.0 845.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 1000 0 0 {name=MNN3 l=0.6u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 970 0 0 {name=l147 lab=gn}
C {lab_pin.sym} 3580 1000 0 0 {name=l148 lab=n2}
C {lab_pin.sym} 3620 1030 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 3620 1000 0 0 {name=l150 lab=vss}
