v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -400 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 -400 0 0 {name=p3 lab=inp}
C {ipin.sym} 300 -400 0 0 {name=p4 lab=inn}
C {ipin.sym} 400 -400 0 0 {name=p5 lab=hyst_en}
C {ipin.sym} 500 -400 0 0 {name=p6 lab=ib}
C {opin.sym} 600 -400 0 0 {name=p7 lab=out}
T {bias} -20 -450 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -350 0 0 {name=M1 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -380 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -320 0 0 {name=l2 lab=ib}
C {lab_pin.sym} -20 -350 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 -350 0 0 {name=l4 lab=vdd}
T {10 uA diode} 60 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 20 -120 0 0 {name=l6 lab=nb}
C {lab_pin.sym} -20 -150 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 20 -150 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=M3 l=1u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 20 180 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 150 0 0 {name=l11 lab=nb}
C {lab_pin.sym} 20 150 0 0 {name=l12 lab=vss}
T {10 uA, low vov for the sinks} 60 170 0 0 0.15 0.15 {}
T {input stage} 180 -450 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -350 0 0 {name=M4 l=1u w=140u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -380 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 220 -320 0 0 {name=l14 lab=t1}
C {lab_pin.sym} 180 -350 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 220 -350 0 0 {name=l16 lab=vdd}
T {140 uA for input gm} 260 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -150 0 0 {name=M5 l=0.4u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -180 0 0 {name=l17 lab=t1}
C {lab_pin.sym} 220 -120 0 0 {name=l18 lab=da}
C {lab_pin.sym} 180 -150 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 220 -150 0 0 {name=l20 lab=t1}
T {own well, gate swing small so 0.4 um} 260 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -150 0 0 {name=M6 l=0.4u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -180 0 0 {name=l21 lab=t1}
C {lab_pin.sym} 420 -120 0 0 {name=l22 lab=db}
C {lab_pin.sym} 380 -150 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 420 -150 0 0 {name=l24 lab=t1}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 150 0 0 {name=M7 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 0 {name=l25 lab=da}
C {lab_pin.sym} 220 180 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l27 lab=da}
C {lab_pin.sym} 220 150 0 0 {name=l28 lab=vss}
T {diode, high vov for low gm} 260 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 150 0 0 {name=M8 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 120 0 0 {name=l29 lab=db}
C {lab_pin.sym} 420 180 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 380 150 0 0 {name=l31 lab=db}
C {lab_pin.sym} 420 150 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=M9 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 120 0 0 {name=l33 lab=da}
C {lab_pin.sym} 620 180 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l35 lab=db}
C {lab_pin.sym} 620 150 0 0 {name=l36 lab=vss}
T {cross pair at 0.6 of the diode, gain 4 without latching} 660 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=M10 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 120 0 0 {name=l37 lab=db}
C {lab_pin.sym} 820 180 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 780 150 0 0 {name=l39 lab=da}
C {lab_pin.sym} 820 150 0 0 {name=l40 lab=vss}
T {hysteresis} 180 400 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=M11 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l41 lab=da}
C {lab_pin.sym} 220 530 0 0 {name=l42 lab=hsa}
C {lab_pin.sym} 180 500 0 0 {name=l43 lab=out}
C {lab_pin.sym} 220 500 0 0 {name=l44 lab=vss}
T {steers ih to the side that holds the state} 260 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 500 0 0 {name=M12 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l45 lab=db}
C {lab_pin.sym} 420 530 0 0 {name=l46 lab=hsb}
C {lab_pin.sym} 380 500 0 0 {name=l47 lab=outb}
C {lab_pin.sym} 420 500 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 500 0 0 {name=M30 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 0 {name=l49 lab=da}
C {lab_pin.sym} 620 530 0 0 {name=l50 lab=da}
C {lab_pin.sym} 580 500 0 0 {name=l51 lab=outb}
C {lab_pin.sym} 620 500 0 0 {name=l52 lab=vss}
T {dummy, cancels the gate kick of M11 and M12} 660 520 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 500 0 0 {name=M31 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 0 {name=l53 lab=db}
C {lab_pin.sym} 820 530 0 0 {name=l54 lab=db}
C {lab_pin.sym} 780 500 0 0 {name=l55 lab=out}
C {lab_pin.sym} 820 500 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=M13 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 0 {name=l57 lab=hsa}
C {lab_pin.sym} 420 730 0 0 {name=l58 lab=hs}
C {lab_pin.sym} 380 700 0 0 {name=l59 lab=hyst_en}
C {lab_pin.sym} 420 700 0 0 {name=l60 lab=vss}
T {hysteresis switch, one for each side} 460 720 0 0 0.15 0.15 {}
T {A shared switch node shorted da to db through M11 and M12 in every output edge with hyst_en low.} 460 760 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=M32 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 0 {name=l200 lab=hsb}
C {lab_pin.sym} 220 730 0 0 {name=l201 lab=hs}
C {lab_pin.sym} 180 700 0 0 {name=l202 lab=hyst_en}
C {lab_pin.sym} 220 700 0 0 {name=l203 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 900 0 0 {name=M14 l=1u w=22.4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l61 lab=hs}
C {lab_pin.sym} 420 930 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 380 900 0 0 {name=l63 lab=nb}
C {lab_pin.sym} 420 900 0 0 {name=l64 lab=vss}
T {28 uA, with M35 ih over gm1 gives 60 mV} 460 920 0 0 0.15 0.15 {}
T {residual hysteresis, always on} -60 1070 0 0 0.3 0.3 {}
T {With hyst_en low the output still regenerates on a few mV, so it never rests halfway while az balances the op-amp.} -60 1110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1200 0 0 {name=M33 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l204 lab=hsa}
C {lab_pin.sym} 220 1230 0 0 {name=l205 lab=hr}
C {lab_pin.sym} 180 1200 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 220 1200 0 0 {name=l207 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=M34 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l208 lab=hsb}
C {lab_pin.sym} 420 1230 0 0 {name=l209 lab=hr}
C {lab_pin.sym} 380 1200 0 0 {name=l210 lab=vdd}
C {lab_pin.sym} 420 1200 0 0 {name=l211 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=M35 l=1u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l212 lab=hr}
C {lab_pin.sym} 420 1430 0 0 {name=l213 lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l214 lab=nb}
C {lab_pin.sym} 420 1400 0 0 {name=l215 lab=vss}
T {1.5 uA, about 3 mV} 460 1420 0 0 0.15 0.15 {}
T {gain stage} 980 -450 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -350 0 0 {name=M15 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -380 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1020 -320 0 0 {name=l66 lab=t2}
C {lab_pin.sym} 980 -350 0 0 {name=l67 lab=ib}
C {lab_pin.sym} 1020 -350 0 0 {name=l68 lab=vdd}
T {80 uA} 1060 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=M16 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -180 0 0 {name=l69 lab=t2}
C {lab_pin.sym} 1020 -120 0 0 {name=l70 lab=ea}
C {lab_pin.sym} 980 -150 0 0 {name=l71 lab=da}
C {lab_pin.sym} 1020 -150 0 0 {name=l72 lab=t2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -150 0 0 {name=M17 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -180 0 0 {name=l73 lab=t2}
C {lab_pin.sym} 1220 -120 0 0 {name=l74 lab=eb}
C {lab_pin.sym} 1180 -150 0 0 {name=l75 lab=db}
C {lab_pin.sym} 1220 -150 0 0 {name=l76 lab=t2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=M18 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 0 {name=l77 lab=ea}
C {lab_pin.sym} 1020 180 0 0 {name=l78 lab=vss}
C {lab_pin.sym} 980 150 0 0 {name=l79 lab=ea}
C {lab_pin.sym} 1020 150 0 0 {name=l80 lab=vss}
T {32 uA at balance} 1060 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=M19 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 120 0 0 {name=l81 lab=eb}
C {lab_pin.sym} 1220 180 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 1180 150 0 0 {name=l83 lab=eb}
C {lab_pin.sym} 1220 150 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 150 0 0 {name=M20 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 120 0 0 {name=l85 lab=ea}
C {lab_pin.sym} 1420 180 0 0 {name=l86 lab=vss}
C {lab_pin.sym} 1380 150 0 0 {name=l87 lab=eb}
C {lab_pin.sym} 1420 150 0 0 {name=l88 lab=vss}
T {cross pair at 0.25} 1460 170 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 150 0 0 {name=M21 l=0.6u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 120 0 0 {name=l89 lab=eb}
C {lab_pin.sym} 1620 180 0 0 {name=l90 lab=vss}
C {lab_pin.sym} 1580 150 0 0 {name=l91 lab=ea}
C {lab_pin.sym} 1620 150 0 0 {name=l92 lab=vss}
T {output stage} 1780 -450 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -350 0 0 {name=M22 l=1u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -380 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1820 -320 0 0 {name=l94 lab=t3}
C {lab_pin.sym} 1780 -350 0 0 {name=l95 lab=ib}
C {lab_pin.sym} 1820 -350 0 0 {name=l96 lab=vdd}
T {100 uA} 1860 -330 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -150 0 0 {name=M23 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=l97 lab=t3}
C {lab_pin.sym} 1820 -120 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 1780 -150 0 0 {name=l99 lab=ea}
C {lab_pin.sym} 1820 -150 0 0 {name=l100 lab=t3}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -150 0 0 {name=M24 l=0.4u w=10u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -180 0 0 {name=l101 lab=t3}
C {lab_pin.sym} 2020 -120 0 0 {name=l102 lab=out2}
C {lab_pin.sym} 1980 -150 0 0 {name=l103 lab=eb}
C {lab_pin.sym} 2020 -150 0 0 {name=l104 lab=t3}
T {pull-up, limited by the tail} 2060 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 150 0 0 {name=M25 l=0.6u w=1.9u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 120 0 0 {name=l105 lab=out2}
C {lab_pin.sym} 2020 180 0 0 {name=l106 lab=vss}
C {lab_pin.sym} 1980 150 0 0 {name=l107 lab=eb}
C {lab_pin.sym} 2020 150 0 0 {name=l108 lab=vss}
T {pull-down, 1.6x copy of M19 so both pull 50 uA at balance} 2060 170 0 0 0.15 0.15 {}
T {output inverters} 2180 -450 0 0 0.30 0.30 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -150 0 0 {name=M26 l=0.5u w=3.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -180 0 0 {name=l109 lab=vdd}
C {lab_pin.sym} 2220 -120 0 0 {name=l110 lab=outb}
C {lab_pin.sym} 2180 -150 0 0 {name=l111 lab=out2}
C {lab_pin.sym} 2220 -150 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 150 0 0 {name=M27 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 120 0 0 {name=l113 lab=outb}
C {lab_pin.sym} 2220 180 0 0 {name=l114 lab=vss}
C {lab_pin.sym} 2180 150 0 0 {name=l115 lab=out2}
C {lab_pin.sym} 2220 150 0 0 {name=l116 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -150 0 0 {name=M28 l=0.5u w=6.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2420 -120 0 0 {name=l118 lab=out}
C {lab_pin.sym} 2380 -150 0 0 {name=l119 lab=outb}
C {lab_pin.sym} 2420 -150 0 0 {name=l120 lab=vdd}
T {drives 25 fF} 2460 -130 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 150 0 0 {name=M29 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 120 0 0 {name=l121 lab=out}
C {lab_pin.sym} 2420 180 0 0 {name=l122 lab=vss}
C {lab_pin.sym} 2380 150 0 0 {name=l123 lab=outb}
C {lab_pin.sym} 2420 150 0 0 {name=l124 lab=vss}
C {capa.sym} 600 800 0 0 {name=C1 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 770 0 0 {name=l125 lab=da}
C {lab_pin.sym} 600 830 0 0 {name=l126 lab=vss}
T {wire load estimate} 620 820 0 0 0.15 0.15 {}
C {capa.sym} 800 800 0 0 {name=C2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 770 0 0 {name=l127 lab=db}
C {lab_pin.sym} 800 830 0 0 {name=l128 lab=vss}
T {wire load estimate} 820 820 0 0 0.15 0.15 {}
C {capa.sym} 1400 500 0 0 {name=C3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 470 0 0 {name=l129 lab=ea}
C {lab_pin.sym} 1400 530 0 0 {name=l130 lab=vss}
T {wire load estimate} 1420 520 0 0 0.15 0.15 {}
C {capa.sym} 1600 500 0 0 {name=C4 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 470 0 0 {name=l131 lab=eb}
C {lab_pin.sym} 1600 530 0 0 {name=l132 lab=vss}
T {wire load estimate} 1620 520 0 0 0.15 0.15 {}
C {capa.sym} 2000 500 0 0 {name=C5 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 470 0 0 {name=l133 lab=out2}
C {lab_pin.sym} 2000 530 0 0 {name=l134 lab=vss}
T {wire load estimate} 2020 520 0 0 0.15 0.15 {}
T {wire load estimates on the steering and output nets} -60 1570 0 0 0.3 0.3 {}
T {Without them a slow crossing of the trip point stalled the simulator on these nearly bare nets.} -60 1610 0 0 0.15 0.15 {}
C {capa.sym} 0 1700 0 0 {name=C6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1670 0 0 {name=l300 lab=hsa}
C {lab_pin.sym} 0 1730 0 0 {name=l301 lab=vss}
C {capa.sym} 200 1700 0 0 {name=C7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1670 0 0 {name=l302 lab=hsb}
C {lab_pin.sym} 200 1730 0 0 {name=l303 lab=vss}
C {capa.sym} 400 1700 0 0 {name=C8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1670 0 0 {name=l304 lab=hs}
C {lab_pin.sym} 400 1730 0 0 {name=l305 lab=vss}
C {capa.sym} 600 1700 0 0 {name=C9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1670 0 0 {name=l306 lab=hr}
C {lab_pin.sym} 600 1730 0 0 {name=l307 lab=vss}
C {capa.sym} 800 1700 0 0 {name=C10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1670 0 0 {name=l308 lab=out}
C {lab_pin.sym} 800 1730 0 0 {name=l309 lab=vss}
C {capa.sym} 1000 1700 0 0 {name=C11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1670 0 0 {name=l310 lab=outb}
C {lab_pin.sym} 1000 1730 0 0 {name=l311 lab=vss}
C {capa.sym} 1200 1700 0 0 {name=C12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1670 0 0 {name=l312 lab=t1}
C {lab_pin.sym} 1200 1730 0 0 {name=l313 lab=vss}
C {capa.sym} 1400 1700 0 0 {name=C13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1670 0 0 {name=l314 lab=t2}
C {lab_pin.sym} 1400 1730 0 0 {name=l315 lab=vss}
C {capa.sym} 1600 1700 0 0 {name=C14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1670 0 0 {name=l316 lab=t3}
C {lab_pin.sym} 1600 1730 0 0 {name=l317 lab=vss}
