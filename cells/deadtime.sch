v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -1400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 80 -1400 0 0 {name=p2 lab=vss}
C {ipin.sym} 160 -1400 0 0 {name=p3 lab=in}
C {ipin.sym} 240 -1400 0 0 {name=p4 lab=en}
C {ipin.sym} 320 -1400 0 0 {name=p5 lab=sw}
C {opin.sym} 400 -1400 0 0 {name=p6 lab=gp}
C {opin.sym} 480 -1400 0 0 {name=p7 lab=gn}
C {ipin.sym} 560 -1400 0 0 {name=p8 lab=vout}
C {opin.sym} 640 -1400 0 0 {name=p9 lab=active}
C {opin.sym} 720 -1400 0 0 {name=p10 lab=snub}
T {input and enable} 0 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -1100 0 0 {name=MPI l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -1070 0 0 {name=l1 lab=inb}
C {lab_pin.sym} 120 -1130 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} 80 -1100 0 0 {name=l3 lab=in}
C {lab_pin.sym} 120 -1100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -900 0 0 {name=MNI l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -930 0 0 {name=l5 lab=inb}
C {lab_pin.sym} 120 -870 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 80 -900 0 0 {name=l7 lab=in}
C {lab_pin.sym} 120 -900 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -700 0 0 {name=MPE l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -670 0 0 {name=l9 lab=enb}
C {lab_pin.sym} 120 -730 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 80 -700 0 0 {name=l11 lab=en}
C {lab_pin.sym} 120 -700 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -500 0 0 {name=MNE l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 120 -470 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 80 -500 0 0 {name=l15 lab=en}
C {lab_pin.sym} 120 -500 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -300 0 0 {name=MPE2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -270 0 0 {name=l17 lab=enbuf}
C {lab_pin.sym} 120 -330 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 80 -300 0 0 {name=l19 lab=enb}
C {lab_pin.sym} 120 -300 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -100 0 0 {name=MNE2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -130 0 0 {name=l21 lab=enbuf}
C {lab_pin.sym} 120 -70 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 80 -100 0 0 {name=l23 lab=enb}
C {lab_pin.sym} 120 -100 0 0 {name=l24 lab=vss}
T {en buffered, gate kicks stay off the shifter} 160.0 -55.0 0 0 0.2 0.2 {}
T {PMOS command, in and en} 600 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -1100 0 0 {name=MPX1 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -1070 0 0 {name=l25 lab=xp1}
C {lab_pin.sym} 720 -1130 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 680 -1100 0 0 {name=l27 lab=inb}
C {lab_pin.sym} 720 -1100 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -900 0 0 {name=MPX2 l=0.5u w=12u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -870 0 0 {name=l29 lab=xp}
C {lab_pin.sym} 720 -930 0 0 {name=l30 lab=xp1}
C {lab_pin.sym} 680 -900 0 0 {name=l31 lab=enb}
C {lab_pin.sym} 720 -900 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -700 0 0 {name=MNX1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -730 0 0 {name=l33 lab=xp}
C {lab_pin.sym} 720 -670 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 680 -700 0 0 {name=l35 lab=inb}
C {lab_pin.sym} 720 -700 0 0 {name=l36 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -500 0 0 {name=MNX2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l37 lab=xp}
C {lab_pin.sym} 720 -470 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 680 -500 0 0 {name=l39 lab=enb}
C {lab_pin.sym} 720 -500 0 0 {name=l40 lab=vss}
T {starved turn-on stage} 1200 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -1100 0 0 {name=MPP1 l=0.5u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -1070 0 0 {name=l41 lab=p1}
C {lab_pin.sym} 1320 -1130 0 0 {name=l42 lab=vdd}
C {lab_pin.sym} 1280 -1100 0 0 {name=l43 lab=xp}
C {lab_pin.sym} 1320 -1100 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -900 0 0 {name=MNP1 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -930 0 0 {name=l45 lab=p1}
C {lab_pin.sym} 1320 -870 0 0 {name=l46 lab=pv}
C {lab_pin.sym} 1280 -900 0 0 {name=l47 lab=xp}
C {lab_pin.sym} 1320 -900 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -700 0 0 {name=MNV l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -730 0 0 {name=l49 lab=pv}
C {lab_pin.sym} 1320 -670 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1280 -700 0 0 {name=l51 lab=vctl}
C {lab_pin.sym} 1320 -700 0 0 {name=l52 lab=vss}
T {vctl sets the fall of p1, 0.2 to 2 ns over its range} 1360.0 -655.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -500 0 0 {name=MNVB l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 0 {name=l53 lab=pv}
C {lab_pin.sym} 1320 -470 0 0 {name=l54 lab=vss}
C {lab_pin.sym} 1280 -500 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1320 -500 0 0 {name=l56 lab=vss}
T {floor, the PMOS still turns on with vctl at vss} 1360.0 -455.0 0 0 0.2 0.2 {}
T {PMOS gate driver, taper 5} 1800 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -1100 0 0 {name=MPP2 l=0.5u w=120u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -1070 0 0 {name=l57 lab=p2}
C {lab_pin.sym} 1920 -1130 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 1880 -1100 0 0 {name=l59 lab=p1}
C {lab_pin.sym} 1920 -1100 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -900 0 0 {name=MNP2 l=0.6u w=45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -930 0 0 {name=l61 lab=p2}
C {lab_pin.sym} 1920 -870 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1880 -900 0 0 {name=l63 lab=p1}
C {lab_pin.sym} 1920 -900 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -700 0 0 {name=MPP3 l=0.5u w=600u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -670 0 0 {name=l65 lab=gp}
C {lab_pin.sym} 1920 -730 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 1880 -700 0 0 {name=l67 lab=p2}
C {lab_pin.sym} 1920 -700 0 0 {name=l68 lab=vdd}
T {edges of 0.5 ns into 8 pF at 3.0 V cold} 1960.0 -655.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -500 0 0 {name=MNP3 l=0.6u w=240u ng=24 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -530 0 0 {name=l69 lab=gp}
C {lab_pin.sym} 1920 -470 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 1880 -500 0 0 {name=l71 lab=p2}
C {lab_pin.sym} 1920 -500 0 0 {name=l72 lab=vss}
T {NMOS arming, in low and en, or en low until released} 2400 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -1100 0 0 {name=MPR1 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -1070 0 0 {name=l73 lab=armp}
C {lab_pin.sym} 2520 -1130 0 0 {name=l74 lab=vdd}
C {lab_pin.sym} 2480 -1100 0 0 {name=l75 lab=inb}
C {lab_pin.sym} 2520 -1100 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -900 0 0 {name=MPR2 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -870 0 0 {name=l77 lab=armp}
C {lab_pin.sym} 2520 -930 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 2480 -900 0 0 {name=l79 lab=enbuf}
C {lab_pin.sym} 2520 -900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -700 0 0 {name=MPK1 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -670 0 0 {name=l81 lab=armb}
C {lab_pin.sym} 2520 -730 0 0 {name=l82 lab=armp}
C {lab_pin.sym} 2480 -700 0 0 {name=l83 lab=enb}
C {lab_pin.sym} 2520 -700 0 0 {name=l84 lab=vdd}
T {arms from enb and relb, not the slower hold chain, so a stop from the PMOS phase leaves no diode} 2560.0 -655.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 -500 0 0 {name=MPK2 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 -470 0 0 {name=l85 lab=armb}
C {lab_pin.sym} 2520 -530 0 0 {name=l86 lab=armp}
C {lab_pin.sym} 2480 -500 0 0 {name=l87 lab=relb}
C {lab_pin.sym} 2520 -500 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -300 0 0 {name=MNR1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 0 {name=l89 lab=armb}
C {lab_pin.sym} 2520 -270 0 0 {name=l90 lab=ar1}
C {lab_pin.sym} 2480 -300 0 0 {name=l91 lab=inb}
C {lab_pin.sym} 2520 -300 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 -100 0 0 {name=MNR2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=l93 lab=ar1}
C {lab_pin.sym} 2520 -70 0 0 {name=l94 lab=vss}
C {lab_pin.sym} 2480 -100 0 0 {name=l95 lab=enbuf}
C {lab_pin.sym} 2520 -100 0 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 100 0 0 {name=MNK1 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l97 lab=armb}
C {lab_pin.sym} 2520 130 0 0 {name=l98 lab=ar2}
C {lab_pin.sym} 2480 100 0 0 {name=l99 lab=enb}
C {lab_pin.sym} 2520 100 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 300 0 0 {name=MNK2 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l101 lab=ar2}
C {lab_pin.sym} 2520 330 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 2480 300 0 0 {name=l103 lab=relb}
C {lab_pin.sym} 2520 300 0 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 500 0 0 {name=MPR3 l=0.5u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 530 0 0 {name=l105 lab=armed}
C {lab_pin.sym} 2520 470 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 2480 500 0 0 {name=l107 lab=armb}
C {lab_pin.sym} 2520 500 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -1100 0 0 {name=MNR3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -1130 0 0 {name=l109 lab=armed}
C {lab_pin.sym} 3120 -1070 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 3080 -1100 0 0 {name=l111 lab=armb}
C {lab_pin.sym} 3120 -1100 0 0 {name=l112 lab=vss}
T {slow disarm, so the NMOS lets go after the PMOS is on its way} 3160.0 -1055.0 0 0 0.2 0.2 {}
T {switch node sense, high below a third of vdd} 3600 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3700 -1100 0 0 {name=R1 w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 -1130 0 0 {name=l113 lab=sw}
C {lab_pin.sym} 3700 -1070 0 0 {name=l114 lab=sws}
T {2 kohm into the clamps, so sws stays above -1.2 V while sw is at -1.7 V} 3760.0 -1055.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -900 0 0 {name=MCN l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -930 0 0 {name=l115 lab=sws}
C {lab_pin.sym} 3720 -870 0 0 {name=l116 lab=vss}
C {lab_pin.sym} 3680 -900 0 0 {name=l117 lab=vss}
C {lab_pin.sym} 3720 -900 0 0 {name=l118 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -700 0 0 {name=MCP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -670 0 0 {name=l119 lab=sws}
C {lab_pin.sym} 3720 -730 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 3680 -700 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 3720 -700 0 0 {name=l122 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -500 0 0 {name=MPS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -470 0 0 {name=l123 lab=swl}
C {lab_pin.sym} 3720 -530 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 3680 -500 0 0 {name=l125 lab=sws}
C {lab_pin.sym} 3720 -500 0 0 {name=l126 lab=vdd}
T {1 um against 4 um, trips at 1.06 to 1.15 V over the corners} 3760.0 -455.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -300 0 0 {name=MPSE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -270 0 0 {name=l127 lab=swl}
C {lab_pin.sym} 3720 -330 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 3680 -300 0 0 {name=l129 lab=enbuf}
C {lab_pin.sym} 3720 -300 0 0 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 -100 0 0 {name=MNS l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 -130 0 0 {name=l131 lab=swl}
C {lab_pin.sym} 3720 -70 0 0 {name=l132 lab=sw1}
C {lab_pin.sym} 3680 -100 0 0 {name=l133 lab=sws}
C {lab_pin.sym} 3720 -100 0 0 {name=l134 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 100 0 0 {name=MNSE l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3720 70 0 0 {name=l135 lab=sw1}
C {lab_pin.sym} 3720 130 0 0 {name=l136 lab=vss}
C {lab_pin.sym} 3680 100 0 0 {name=l137 lab=enbuf}
C {lab_pin.sym} 3720 100 0 0 {name=l138 lab=vss}
T {off while disabled, when sw sits at vout} 3760.0 145.0 0 0 0.2 0.2 {}
T {NMOS gate, p1 high or sw low} 4200 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -1100 0 0 {name=MPA l=0.5u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -1070 0 0 {name=l139 lab=n2}
C {lab_pin.sym} 4320 -1130 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 4280 -1100 0 0 {name=l141 lab=armed}
C {lab_pin.sym} 4320 -1100 0 0 {name=l142 lab=vdd}
T {weak, the NMOS leaves about when gp arrives} 4360.0 -1055.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4300 -900 0 0 {name=MPG l=0.5u w=30u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4320 -870 0 0 {name=l143 lab=n2}
C {lab_pin.sym} 4320 -930 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 4280 -900 0 0 {name=l145 lab=gp}
C {lab_pin.sym} 4320 -900 0 0 {name=l146 lab=vdd}
T {interlock, gp low turns the NMOS off} 4360.0 -855.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -700 0 0 {name=MNG l=0.6u w=45u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -730 0 0 {name=l147 lab=n2}
C {lab_pin.sym} 4320 -670 0 0 {name=l148 lab=k}
C {lab_pin.sym} 4280 -700 0 0 {name=l149 lab=p1}
C {lab_pin.sym} 4320 -700 0 0 {name=l150 lab=vss}
T {starts the NMOS with the PMOS gate's first stage, no diode up to 130 mA} 4360.0 -655.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -500 0 0 {name=MNW l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -530 0 0 {name=l151 lab=n2}
C {lab_pin.sym} 4320 -470 0 0 {name=l152 lab=k}
C {lab_pin.sym} 4280 -500 0 0 {name=l153 lab=swl}
C {lab_pin.sym} 4320 -500 0 0 {name=l154 lab=vss}
T {backstop, weak against MPG while gp is low} 4360.0 -455.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 -300 0 0 {name=MNA l=0.6u w=96u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4320 -330 0 0 {name=l155 lab=k}
C {lab_pin.sym} 4320 -270 0 0 {name=l156 lab=vss}
C {lab_pin.sym} 4280 -300 0 0 {name=l157 lab=armed}
C {lab_pin.sym} 4320 -300 0 0 {name=l158 lab=vss}
T {NMOS gate driver} 4800 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4900 -1100 0 0 {name=MPN3 l=0.5u w=340u ng=34 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4920 -1070 0 0 {name=l159 lab=gn}
C {lab_pin.sym} 4920 -1130 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 4880 -1100 0 0 {name=l161 lab=n2}
C {lab_pin.sym} 4920 -1100 0 0 {name=l162 lab=vdd}
T {edges of 0.5 ns into 4.5 pF at 3.0 V cold} 4960.0 -1055.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 -900 0 0 {name=MNN3 l=0.6u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4920 -930 0 0 {name=l163 lab=gn}
C {lab_pin.sym} 4920 -870 0 0 {name=l164 lab=vss}
C {lab_pin.sym} 4880 -900 0 0 {name=l165 lab=n2}
C {lab_pin.sym} 4920 -900 0 0 {name=l166 lab=vss}
T {handover detector} 5400 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -1100 0 0 {name=MPD l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -1070 0 0 {name=l167 lab=ngn}
C {lab_pin.sym} 5520 -1130 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 5480 -1100 0 0 {name=l169 lab=gn}
C {lab_pin.sym} 5520 -1100 0 0 {name=l170 lab=vdd}
T {sets how far gn has fallen when the loop counts it gone, and so the overlap} 5560.0 -1055.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 -900 0 0 {name=MND l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -930 0 0 {name=l171 lab=ngn}
C {lab_pin.sym} 5520 -870 0 0 {name=l172 lab=vss}
C {lab_pin.sym} 5480 -900 0 0 {name=l173 lab=gn}
C {lab_pin.sym} 5520 -900 0 0 {name=l174 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -700 0 0 {name=MPQ l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -670 0 0 {name=l175 lab=gpon}
C {lab_pin.sym} 5520 -730 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 5480 -700 0 0 {name=l177 lab=gp}
C {lab_pin.sym} 5520 -700 0 0 {name=l178 lab=vdd}
T {gpon rises once gp is below about 2 V} 5560.0 -655.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 -500 0 0 {name=MNQ l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -530 0 0 {name=l179 lab=gpon}
C {lab_pin.sym} 5520 -470 0 0 {name=l180 lab=vss}
C {lab_pin.sym} 5480 -500 0 0 {name=l181 lab=gp}
C {lab_pin.sym} 5520 -500 0 0 {name=l182 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 5500 -300 0 0 {name=MPQ2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 5520 -270 0 0 {name=l183 lab=gponb}
C {lab_pin.sym} 5520 -330 0 0 {name=l184 lab=vdd}
C {lab_pin.sym} 5480 -300 0 0 {name=l185 lab=gpon}
C {lab_pin.sym} 5520 -300 0 0 {name=l186 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 -100 0 0 {name=MNQ2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5520 -130 0 0 {name=l187 lab=gponb}
C {lab_pin.sym} 5520 -70 0 0 {name=l188 lab=vss}
C {lab_pin.sym} 5480 -100 0 0 {name=l189 lab=gpon}
C {lab_pin.sym} 5520 -100 0 0 {name=l190 lab=vss}
T {sample ngn until gp arrives, then share with vctl} 6000 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 -1100 0 0 {name=MSA l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 -1130 0 0 {name=l191 lab=cs}
C {lab_pin.sym} 6120 -1070 0 0 {name=l192 lab=ngn}
C {lab_pin.sym} 6080 -1100 0 0 {name=l193 lab=gponb}
C {lab_pin.sym} 6120 -1100 0 0 {name=l194 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 -900 0 0 {name=MSAP l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 -870 0 0 {name=l195 lab=cs}
C {lab_pin.sym} 6120 -930 0 0 {name=l196 lab=ngn}
C {lab_pin.sym} 6080 -900 0 0 {name=l197 lab=gpon}
C {lab_pin.sym} 6120 -900 0 0 {name=l198 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 -700 0 0 {name=MSB l=0.6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 -730 0 0 {name=l199 lab=cs}
C {lab_pin.sym} 6120 -670 0 0 {name=l200 lab=vctl}
C {lab_pin.sym} 6080 -700 0 0 {name=l201 lab=gpon}
C {lab_pin.sym} 6120 -700 0 0 {name=l202 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 -500 0 0 {name=MSBP l=0.5u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 -470 0 0 {name=l203 lab=cs}
C {lab_pin.sym} 6120 -530 0 0 {name=l204 lab=vctl}
C {lab_pin.sym} 6080 -500 0 0 {name=l205 lab=gponb}
C {lab_pin.sym} 6120 -500 0 0 {name=l206 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 6100 -300 0 0 {name=CS model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6100 -330 0 0 {name=l207 lab=cs}
C {lab_pin.sym} 6100 -270 0 0 {name=l208 lab=vss}
T {54 fF against 1 pF, 5 percent of the error an edge} 6160.0 -255.0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6100 -100 0 0 {name=CC model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6100 -130 0 0 {name=l209 lab=vctl}
C {lab_pin.sym} 6100 -70 0 0 {name=l210 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6100 100 0 0 {name=MPV l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6120 130 0 0 {name=l211 lab=vpre}
C {lab_pin.sym} 6120 70 0 0 {name=l212 lab=vdd}
C {lab_pin.sym} 6080 100 0 0 {name=l213 lab=en}
C {lab_pin.sym} 6120 100 0 0 {name=l214 lab=vdd}
T {preset feed, on only while disabled} 6160.0 145.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6100 300 0 0 {name=RP w=0.5e-6 l=900e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6100 270 0 0 {name=l413 lab=vpre}
C {lab_pin.sym} 6100 330 0 0 {name=l414 lab=vrep}
T {about 460 kohm, 4 to 6.4 uA, rising with vdd and falling with rppd as the settled vctl needs} 6160.0 345.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 500 0 0 {name=MNVR l=4.8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 470 0 0 {name=l415 lab=vrep}
C {lab_pin.sym} 6120 530 0 0 {name=l416 lab=vss}
C {lab_pin.sym} 6080 500 0 0 {name=l417 lab=vrep}
C {lab_pin.sym} 6120 500 0 0 {name=l418 lab=vss}
T {MNV replica, a twentieth of a finger in W/L, lands within 6 mV of the settled vctl, because the loop overshoots an error by 0.8 on the next edge and slow freewheels 6 mV below} 6160.0 545.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 700 0 0 {name=MNVS l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6120 670 0 0 {name=l419 lab=vrep}
C {lab_pin.sym} 6120 730 0 0 {name=l420 lab=vctl}
C {lab_pin.sym} 6080 700 0 0 {name=l421 lab=enb}
C {lab_pin.sym} 6120 700 0 0 {name=l422 lab=vss}
T {passes the preset while disabled, so the charge of RP drains into the replica at enable and not into vctl} 6160.0 745.0 0 0 0.2 0.2 {}
T {NMOS gate held high in this hold} 6600 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 -1100 0 0 {name=MPT1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 -1070 0 0 {name=l215 lab=gnl}
C {lab_pin.sym} 6720 -1130 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 6680 -1100 0 0 {name=l217 lab=gn}
C {lab_pin.sym} 6720 -1100 0 0 {name=l218 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 -900 0 0 {name=MNT1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -930 0 0 {name=l219 lab=gnl}
C {lab_pin.sym} 6720 -870 0 0 {name=l220 lab=gnstack}
C {lab_pin.sym} 6680 -900 0 0 {name=l221 lab=gn}
C {lab_pin.sym} 6720 -900 0 0 {name=l222 lab=vss}
C {sg13g2_pr/rppd.sym} 6700 -700 0 0 {name=RT w=0.5e-6 l=160e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6700 -730 0 0 {name=l223 lab=gnl}
C {lab_pin.sym} 6700 -670 0 0 {name=l224 lab=gnr}
T {about 10 ns, the comparator settles after the stop's last edge} 6760.0 -655.0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6700 -500 0 0 {name=CT model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 6700 -530 0 0 {name=l225 lab=gnr}
C {lab_pin.sym} 6700 -470 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 6700 -300 0 0 {name=MPT2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 6720 -270 0 0 {name=l227 lab=gnhd}
C {lab_pin.sym} 6720 -330 0 0 {name=l228 lab=vdd}
C {lab_pin.sym} 6680 -300 0 0 {name=l229 lab=gnr}
C {lab_pin.sym} 6720 -300 0 0 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 -100 0 0 {name=MNT2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 6720 -130 0 0 {name=l231 lab=gnhd}
C {lab_pin.sym} 6720 -70 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 6680 -100 0 0 {name=l233 lab=gnr}
C {lab_pin.sym} 6720 -100 0 0 {name=l234 lab=vss}
T {zero-current comparator, biased only in a hold} 7200 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -1100 0 0 {name=MPB0 l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 -1070 0 0 {name=l235 lab=zs}
C {lab_pin.sym} 7320 -1130 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 7280 -1100 0 0 {name=l237 lab=holdb}
C {lab_pin.sym} 7320 -1100 0 0 {name=l238 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -900 0 0 {name=MPB1 l=1u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 -870 0 0 {name=l239 lab=zt}
C {lab_pin.sym} 7320 -930 0 0 {name=l240 lab=zs}
C {lab_pin.sym} 7280 -900 0 0 {name=l241 lab=vss}
C {lab_pin.sym} 7320 -900 0 0 {name=l242 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -700 0 0 {name=MZ1 l=1u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 -670 0 0 {name=l243 lab=za}
C {lab_pin.sym} 7320 -730 0 0 {name=l244 lab=zt}
C {lab_pin.sym} 7280 -700 0 0 {name=l245 lab=sws}
C {lab_pin.sym} 7320 -700 0 0 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 -500 0 0 {name=MZ2 l=1u w=40.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 -470 0 0 {name=l247 lab=zo}
C {lab_pin.sym} 7320 -530 0 0 {name=l248 lab=zt}
C {lab_pin.sym} 7280 -500 0 0 {name=l249 lab=vss}
C {lab_pin.sym} 7320 -500 0 0 {name=l250 lab=vdd}
T {1.5 percent wider, balances the second stage and leaves the trip about 2 mA late, so that a stop with vout collapsing waits for the backstop} 7360.0 -455.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 -300 0 0 {name=MZA l=1u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -330 0 0 {name=l251 lab=za}
C {lab_pin.sym} 7320 -270 0 0 {name=l252 lab=vss}
C {lab_pin.sym} 7280 -300 0 0 {name=l253 lab=za}
C {lab_pin.sym} 7320 -300 0 0 {name=l254 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 -100 0 0 {name=MZB l=1u w=24u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 -130 0 0 {name=l255 lab=zo}
C {lab_pin.sym} 7320 -70 0 0 {name=l256 lab=vss}
C {lab_pin.sym} 7280 -100 0 0 {name=l257 lab=za}
C {lab_pin.sym} 7320 -100 0 0 {name=l258 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 100 0 0 {name=MZO l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 70 0 0 {name=l259 lab=zo}
C {lab_pin.sym} 7320 130 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 7280 100 0 0 {name=l261 lab=holdb}
C {lab_pin.sym} 7320 100 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7300 300 0 0 {name=MPZ1 l=1u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7320 330 0 0 {name=l263 lab=zcb}
C {lab_pin.sym} 7320 270 0 0 {name=l264 lab=zs}
C {lab_pin.sym} 7280 300 0 0 {name=l265 lab=vss}
C {lab_pin.sym} 7320 300 0 0 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 500 0 0 {name=MNZ1 l=1u w=12u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7320 470 0 0 {name=l267 lab=zcb}
C {lab_pin.sym} 7320 530 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 7280 500 0 0 {name=l269 lab=zo}
C {lab_pin.sym} 7320 500 0 0 {name=l270 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 7900 -1100 0 0 {name=MPZ5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7920 -1070 0 0 {name=l271 lab=zcb}
C {lab_pin.sym} 7920 -1130 0 0 {name=l272 lab=vdd}
C {lab_pin.sym} 7880 -1100 0 0 {name=l273 lab=hold}
C {lab_pin.sym} 7920 -1100 0 0 {name=l274 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 7900 -900 0 0 {name=MPZ4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 7920 -870 0 0 {name=l275 lab=zc}
C {lab_pin.sym} 7920 -930 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 7880 -900 0 0 {name=l277 lab=zcb}
C {lab_pin.sym} 7920 -900 0 0 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 7900 -700 0 0 {name=MNZ4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 7920 -730 0 0 {name=l279 lab=zc}
C {lab_pin.sym} 7920 -670 0 0 {name=l280 lab=vss}
C {lab_pin.sym} 7880 -700 0 0 {name=l281 lab=zcb}
C {lab_pin.sym} 7920 -700 0 0 {name=l282 lab=vss}
T {release set, current turned with gn settled high} 8400 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 -1100 0 0 {name=MPZ2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 -1070 0 0 {name=l283 lab=setb}
C {lab_pin.sym} 8520 -1130 0 0 {name=l284 lab=vdd}
C {lab_pin.sym} 8480 -1100 0 0 {name=l285 lab=zc}
C {lab_pin.sym} 8520 -1100 0 0 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 8500 -900 0 0 {name=MPZ3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 8520 -870 0 0 {name=l287 lab=setb}
C {lab_pin.sym} 8520 -930 0 0 {name=l288 lab=vdd}
C {lab_pin.sym} 8480 -900 0 0 {name=l289 lab=gnhd}
C {lab_pin.sym} 8520 -900 0 0 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 -700 0 0 {name=MNZ2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 -730 0 0 {name=l291 lab=setb}
C {lab_pin.sym} 8520 -670 0 0 {name=l292 lab=sz}
C {lab_pin.sym} 8480 -700 0 0 {name=l293 lab=zc}
C {lab_pin.sym} 8520 -700 0 0 {name=l294 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 8500 -500 0 0 {name=MNZ3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 8520 -530 0 0 {name=l295 lab=sz}
C {lab_pin.sym} 8520 -470 0 0 {name=l296 lab=vss}
C {lab_pin.sym} 8480 -500 0 0 {name=l297 lab=gnhd}
C {lab_pin.sym} 8520 -500 0 0 {name=l298 lab=vss}
T {backstop timer, about 800 ns after en falls, 500 ns at fast_cold} 9000 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9100 -1100 0 0 {name=MPW1 l=16u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9120 -1070 0 0 {name=l299 lab=tc}
C {lab_pin.sym} 9120 -1130 0 0 {name=l300 lab=vdd}
C {lab_pin.sym} 9080 -1100 0 0 {name=l301 lab=en}
C {lab_pin.sym} 9120 -1100 0 0 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 9100 -900 0 0 {name=MNW1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 -930 0 0 {name=l303 lab=tc}
C {lab_pin.sym} 9120 -870 0 0 {name=l304 lab=vss}
C {lab_pin.sym} 9080 -900 0 0 {name=l305 lab=en}
C {lab_pin.sym} 9120 -900 0 0 {name=l306 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 9100 -700 0 0 {name=CW model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 9100 -730 0 0 {name=l307 lab=tc}
C {lab_pin.sym} 9100 -670 0 0 {name=l308 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 9100 -500 0 0 {name=MPW2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9120 -470 0 0 {name=l309 lab=tob}
C {lab_pin.sym} 9120 -530 0 0 {name=l310 lab=vdd}
C {lab_pin.sym} 9080 -500 0 0 {name=l311 lab=tc}
C {lab_pin.sym} 9120 -500 0 0 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 9100 -300 0 0 {name=MNW2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9120 -330 0 0 {name=l313 lab=tob}
C {lab_pin.sym} 9120 -270 0 0 {name=l314 lab=vss}
C {lab_pin.sym} 9080 -300 0 0 {name=l315 lab=tc}
C {lab_pin.sym} 9120 -300 0 0 {name=l316 lab=vss}
T {release latch, cleared by en} 9600 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 9700 -1100 0 0 {name=MPL1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9720 -1070 0 0 {name=l317 lab=rel}
C {lab_pin.sym} 9720 -1130 0 0 {name=l318 lab=vdd}
C {lab_pin.sym} 9680 -1100 0 0 {name=l319 lab=setb}
C {lab_pin.sym} 9720 -1100 0 0 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 9700 -900 0 0 {name=MPL2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9720 -870 0 0 {name=l321 lab=rel}
C {lab_pin.sym} 9720 -930 0 0 {name=l322 lab=vdd}
C {lab_pin.sym} 9680 -900 0 0 {name=l323 lab=tob}
C {lab_pin.sym} 9720 -900 0 0 {name=l324 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 9700 -700 0 0 {name=MPL3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9720 -670 0 0 {name=l325 lab=rel}
C {lab_pin.sym} 9720 -730 0 0 {name=l326 lab=vdd}
C {lab_pin.sym} 9680 -700 0 0 {name=l327 lab=relb}
C {lab_pin.sym} 9720 -700 0 0 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 9700 -500 0 0 {name=MNL1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9720 -530 0 0 {name=l329 lab=rel}
C {lab_pin.sym} 9720 -470 0 0 {name=l330 lab=rn1}
C {lab_pin.sym} 9680 -500 0 0 {name=l331 lab=setb}
C {lab_pin.sym} 9720 -500 0 0 {name=l332 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 9700 -300 0 0 {name=MNL2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9720 -330 0 0 {name=l333 lab=rn1}
C {lab_pin.sym} 9720 -270 0 0 {name=l334 lab=rn2}
C {lab_pin.sym} 9680 -300 0 0 {name=l335 lab=tob}
C {lab_pin.sym} 9720 -300 0 0 {name=l336 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 9700 -100 0 0 {name=MNL3 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9720 -130 0 0 {name=l337 lab=rn2}
C {lab_pin.sym} 9720 -70 0 0 {name=l338 lab=vss}
C {lab_pin.sym} 9680 -100 0 0 {name=l339 lab=relb}
C {lab_pin.sym} 9720 -100 0 0 {name=l340 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 9700 100 0 0 {name=MPL4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9720 130 0 0 {name=l341 lab=relb}
C {lab_pin.sym} 9720 70 0 0 {name=l342 lab=vdd}
C {lab_pin.sym} 9680 100 0 0 {name=l343 lab=rel}
C {lab_pin.sym} 9720 100 0 0 {name=l344 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 9700 300 0 0 {name=MPL5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 9720 330 0 0 {name=l345 lab=relb}
C {lab_pin.sym} 9720 270 0 0 {name=l346 lab=vdd}
C {lab_pin.sym} 9680 300 0 0 {name=l347 lab=enb}
C {lab_pin.sym} 9720 300 0 0 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 9700 500 0 0 {name=MNL4 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 9720 470 0 0 {name=l349 lab=relb}
C {lab_pin.sym} 9720 530 0 0 {name=l350 lab=rn3}
C {lab_pin.sym} 9680 500 0 0 {name=l351 lab=rel}
C {lab_pin.sym} 9720 500 0 0 {name=l352 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 10300 -1100 0 0 {name=MNL5 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10320 -1130 0 0 {name=l353 lab=rn3}
C {lab_pin.sym} 10320 -1070 0 0 {name=l354 lab=vss}
C {lab_pin.sym} 10280 -1100 0 0 {name=l355 lab=enb}
C {lab_pin.sym} 10320 -1100 0 0 {name=l356 lab=vss}
T {hold, en low and not released, biases the comparator} 10800 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 10900 -1100 0 0 {name=MPH1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10920 -1070 0 0 {name=l357 lab=hl1}
C {lab_pin.sym} 10920 -1130 0 0 {name=l358 lab=vdd}
C {lab_pin.sym} 10880 -1100 0 0 {name=l359 lab=en}
C {lab_pin.sym} 10920 -1100 0 0 {name=l360 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 10900 -900 0 0 {name=MPH2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10920 -870 0 0 {name=l361 lab=holdr}
C {lab_pin.sym} 10920 -930 0 0 {name=l362 lab=hl1}
C {lab_pin.sym} 10880 -900 0 0 {name=l363 lab=rel}
C {lab_pin.sym} 10920 -900 0 0 {name=l364 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 10900 -700 0 0 {name=MNH1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10920 -730 0 0 {name=l365 lab=holdr}
C {lab_pin.sym} 10920 -670 0 0 {name=l366 lab=vss}
C {lab_pin.sym} 10880 -700 0 0 {name=l367 lab=en}
C {lab_pin.sym} 10920 -700 0 0 {name=l368 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 10900 -500 0 0 {name=MNH2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10920 -530 0 0 {name=l369 lab=holdr}
C {lab_pin.sym} 10920 -470 0 0 {name=l370 lab=vss}
C {lab_pin.sym} 10880 -500 0 0 {name=l371 lab=rel}
C {lab_pin.sym} 10920 -500 0 0 {name=l372 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 10900 -300 0 0 {name=MPH3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10920 -270 0 0 {name=l373 lab=holdb}
C {lab_pin.sym} 10920 -330 0 0 {name=l374 lab=vdd}
C {lab_pin.sym} 10880 -300 0 0 {name=l375 lab=holdr}
C {lab_pin.sym} 10920 -300 0 0 {name=l376 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 10900 -100 0 0 {name=MNH3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10920 -130 0 0 {name=l377 lab=holdb}
C {lab_pin.sym} 10920 -70 0 0 {name=l378 lab=vss}
C {lab_pin.sym} 10880 -100 0 0 {name=l379 lab=holdr}
C {lab_pin.sym} 10920 -100 0 0 {name=l380 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 10900 100 0 0 {name=MPH4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 10920 130 0 0 {name=l381 lab=hold}
C {lab_pin.sym} 10920 70 0 0 {name=l382 lab=vdd}
C {lab_pin.sym} 10880 100 0 0 {name=l383 lab=holdb}
C {lab_pin.sym} 10920 100 0 0 {name=l384 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 10900 300 0 0 {name=MNH4 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 10920 270 0 0 {name=l385 lab=hold}
C {lab_pin.sym} 10920 330 0 0 {name=l386 lab=vss}
C {lab_pin.sym} 10880 300 0 0 {name=l387 lab=holdb}
C {lab_pin.sym} 10920 300 0 0 {name=l388 lab=vss}
T {wire load estimates} 11400 -1240 0 0 0.3 0.3 {}
C {capa.sym} 11500 -1100 0 0 {name=C1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 11500 -1130 0 0 {name=l389 lab=zo}
C {lab_pin.sym} 11500 -1070 0 0 {name=l390 lab=vss}
T {wire load estimate} 11560.0 -1055.0 0 0 0.2 0.2 {}
C {capa.sym} 11500 -900 0 0 {name=C2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 11500 -930 0 0 {name=l391 lab=zcb}
C {lab_pin.sym} 11500 -870 0 0 {name=l392 lab=vss}
C {capa.sym} 11500 -700 0 0 {name=C3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 11500 -730 0 0 {name=l393 lab=zc}
C {lab_pin.sym} 11500 -670 0 0 {name=l394 lab=vss}
C {capa.sym} 11500 -500 0 0 {name=C4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 11500 -530 0 0 {name=l395 lab=setb}
C {lab_pin.sym} 11500 -470 0 0 {name=l396 lab=vss}
C {capa.sym} 11500 -300 0 0 {name=C5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 11500 -330 0 0 {name=l397 lab=rel}
C {lab_pin.sym} 11500 -270 0 0 {name=l398 lab=vss}
C {capa.sym} 11500 -100 0 0 {name=C6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 11500 -130 0 0 {name=l399 lab=relb}
C {lab_pin.sym} 11500 -70 0 0 {name=l400 lab=vss}
C {capa.sym} 11500 100 0 0 {name=C7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 11500 70 0 0 {name=l401 lab=holdr}
C {lab_pin.sym} 11500 130 0 0 {name=l402 lab=vss}
C {capa.sym} 11500 300 0 0 {name=C8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 11500 270 0 0 {name=l403 lab=holdb}
C {lab_pin.sym} 11500 330 0 0 {name=l404 lab=vss}
C {capa.sym} 11500 500 0 0 {name=C9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 11500 470 0 0 {name=l405 lab=hold}
C {lab_pin.sym} 11500 530 0 0 {name=l406 lab=vss}
C {capa.sym} 12100 -1100 0 0 {name=C10 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 12100 -1130 0 0 {name=l407 lab=armb}
C {lab_pin.sym} 12100 -1070 0 0 {name=l408 lab=vss}
C {capa.sym} 12100 -900 0 0 {name=C11 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 12100 -930 0 0 {name=l409 lab=armed}
C {lab_pin.sym} 12100 -870 0 0 {name=l410 lab=vss}
C {capa.sym} 12100 -700 0 0 {name=C12 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 12100 -730 0 0 {name=l411 lab=gnhd}
C {lab_pin.sym} 12100 -670 0 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 12700 -1100 0 0 {name=MNT1H l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 12720 -1130 0 0 {name=l423 lab=gnstack}
C {lab_pin.sym} 12720 -1070 0 0 {name=l424 lab=vss}
C {lab_pin.sym} 12680 -1100 0 0 {name=l425 lab=hold}
C {lab_pin.sym} 12720 -1100 0 0 {name=l426 lab=vss}
T {with MNT1, a NAND of gn and hold, so gn counts only from the hold's start} 12760.0 -1055.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 12700 -900 0 0 {name=MPT1H l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 12720 -870 0 0 {name=l427 lab=gnl}
C {lab_pin.sym} 12720 -930 0 0 {name=l428 lab=vdd}
C {lab_pin.sym} 12680 -900 0 0 {name=l429 lab=hold}
C {lab_pin.sym} 12720 -900 0 0 {name=l430 lab=vdd}
T {lead on the current's slope} 13200 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13300 -1100 0 0 {name=MNRL l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13320 -1130 0 0 {name=l431 lab=rep}
C {lab_pin.sym} 13320 -1070 0 0 {name=l432 lab=vss}
C {lab_pin.sym} 13280 -1100 0 0 {name=l433 lab=gn}
C {lab_pin.sym} 13320 -1100 0 0 {name=l434 lab=vss}
T {one finger of the power NMOS, 1/240 of its on-resistance} 13360.0 -1055.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 13300 -900 0 0 {name=RV w=0.5e-6 l=33e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 13300 -930 0 0 {name=l435 lab=vout}
C {lab_pin.sym} 13300 -870 0 0 {name=l436 lab=rep}
T {about 17 kohm, so the trip leads zero current by about 14 ns of the slope vout/L, the delay of the comparator and the release path} 13360.0 -855.0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 13300 -700 0 0 {name=R1B w=1e-6 l=8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 13300 -730 0 0 {name=l437 lab=rep}
C {lab_pin.sym} 13300 -670 0 0 {name=l438 lab=sws}
T {equal to R1, so sws is the mean of sw and rep} 13360.0 -655.0 0 0 0.2 0.2 {}
T {damper closed from the release} 13800 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 13900 -1100 0 0 {name=MPD1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 13920 -1070 0 0 {name=l439 lab=idlestack}
C {lab_pin.sym} 13920 -1130 0 0 {name=l440 lab=vdd}
C {lab_pin.sym} 13880 -1100 0 0 {name=l441 lab=enbuf}
C {lab_pin.sym} 13920 -1100 0 0 {name=l442 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 13900 -900 0 0 {name=MPD2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 13920 -870 0 0 {name=l443 lab=idle}
C {lab_pin.sym} 13920 -930 0 0 {name=l444 lab=idlestack}
C {lab_pin.sym} 13880 -900 0 0 {name=l445 lab=holdr}
C {lab_pin.sym} 13920 -900 0 0 {name=l446 lab=vdd}
T {holdr leads enbuf at the stop, so the damper stays open into the hold} 13960.0 -855.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 13900 -700 0 0 {name=MND1 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13920 -730 0 0 {name=l447 lab=idle}
C {lab_pin.sym} 13920 -670 0 0 {name=l448 lab=vss}
C {lab_pin.sym} 13880 -700 0 0 {name=l449 lab=enbuf}
C {lab_pin.sym} 13920 -700 0 0 {name=l450 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 13900 -500 0 0 {name=MND2 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13920 -530 0 0 {name=l451 lab=idle}
C {lab_pin.sym} 13920 -470 0 0 {name=l452 lab=vss}
C {lab_pin.sym} 13880 -500 0 0 {name=l453 lab=holdr}
C {lab_pin.sym} 13920 -500 0 0 {name=l454 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 13900 -300 0 0 {name=MPD3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 13920 -270 0 0 {name=l455 lab=active}
C {lab_pin.sym} 13920 -330 0 0 {name=l456 lab=vdd}
C {lab_pin.sym} 13880 -300 0 0 {name=l457 lab=idle}
C {lab_pin.sym} 13920 -300 0 0 {name=l458 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 13900 -100 0 0 {name=MND3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 13920 -130 0 0 {name=l459 lab=active}
C {lab_pin.sym} 13920 -70 0 0 {name=l460 lab=vss}
C {lab_pin.sym} 13880 -100 0 0 {name=l461 lab=idle}
C {lab_pin.sym} 13920 -100 0 0 {name=l462 lab=vss}
C {capa.sym} 12100 -500 0 0 {name=C13 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 12100 -530 0 0 {name=l463 lab=idle}
C {lab_pin.sym} 12100 -470 0 0 {name=l464 lab=vss}
C {capa.sym} 12100 -300 0 0 {name=C14 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 12100 -330 0 0 {name=l465 lab=active}
C {lab_pin.sym} 12100 -270 0 0 {name=l466 lab=vss}
C {capa.sym} 12100 -100 0 0 {name=C15 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 12100 -130 0 0 {name=l467 lab=gnstack}
C {lab_pin.sym} 12100 -70 0 0 {name=l468 lab=vss}
T {snubber from the decision until the backstop} 14400 -1240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14500 -1100 0 0 {name=MPU1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14520 -1070 0 0 {name=l469 lab=snubb}
C {lab_pin.sym} 14520 -1130 0 0 {name=l470 lab=vdd}
C {lab_pin.sym} 14480 -1100 0 0 {name=l471 lab=rel}
C {lab_pin.sym} 14520 -1100 0 0 {name=l472 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 14500 -900 0 0 {name=MPU2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14520 -870 0 0 {name=l473 lab=snubb}
C {lab_pin.sym} 14520 -930 0 0 {name=l474 lab=vdd}
C {lab_pin.sym} 14480 -900 0 0 {name=l475 lab=tob}
C {lab_pin.sym} 14520 -900 0 0 {name=l476 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 14500 -700 0 0 {name=MNU1 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14520 -730 0 0 {name=l477 lab=snubb}
C {lab_pin.sym} 14520 -670 0 0 {name=l478 lab=snubstack}
C {lab_pin.sym} 14480 -700 0 0 {name=l479 lab=rel}
C {lab_pin.sym} 14520 -700 0 0 {name=l480 lab=vss}
T {rel rises at the decision, about 5 gates before gn falls} 14560.0 -655.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 14500 -500 0 0 {name=MNU2 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14520 -530 0 0 {name=l481 lab=snubstack}
C {lab_pin.sym} 14520 -470 0 0 {name=l482 lab=vss}
C {lab_pin.sym} 14480 -500 0 0 {name=l483 lab=tob}
C {lab_pin.sym} 14520 -500 0 0 {name=l484 lab=vss}
T {tob low, a release by the backstop, leaves the snubber open} 14560.0 -455.0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 14500 -300 0 0 {name=MPU3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 14520 -270 0 0 {name=l485 lab=snub}
C {lab_pin.sym} 14520 -330 0 0 {name=l486 lab=vdd}
C {lab_pin.sym} 14480 -300 0 0 {name=l487 lab=snubb}
C {lab_pin.sym} 14520 -300 0 0 {name=l488 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 14500 -100 0 0 {name=MNU3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 14520 -130 0 0 {name=l489 lab=snub}
C {lab_pin.sym} 14520 -70 0 0 {name=l490 lab=vss}
C {lab_pin.sym} 14480 -100 0 0 {name=l491 lab=snubb}
C {lab_pin.sym} 14520 -100 0 0 {name=l492 lab=vss}
C {capa.sym} 12100 100 0 0 {name=C16 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 12100 70 0 0 {name=l493 lab=snubb}
C {lab_pin.sym} 12100 130 0 0 {name=l494 lab=vss}
C {capa.sym} 12100 300 0 0 {name=C17 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 12100 270 0 0 {name=l495 lab=snub}
C {lab_pin.sym} 12100 330 0 0 {name=l496 lab=vss}
