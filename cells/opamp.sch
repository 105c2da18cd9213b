v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -200 0 0 {name=p2 lab=vss}
C {ipin.sym} 200 -200 0 0 {name=p3 lab=inp}
C {ipin.sym} 300 -200 0 0 {name=p4 lab=inn}
C {opin.sym} 400 -200 0 0 {name=p5 lab=out}
C {iopin.sym} 500 -200 0 0 {name=p6 lab=ib}
C {iopin.sym} 600 -200 0 0 {name=p7 lab=ib_ab}
C {iopin.sym} 700 -200 0 0 {name=p8 lab=trim_p}
C {iopin.sym} 800 -200 0 0 {name=p9 lab=trim_n}
C {ipin.sym} 900 -200 0 0 {name=p10 lab=cal}
C {ipin.sym} 1000 -200 0 0 {name=p11 lab=calb}
C {ipin.sym} 1100 -200 0 0 {name=p12 lab=az}
C {ipin.sym} 1200 -200 0 0 {name=p13 lab=azb}
C {iopin.sym} 1300 -200 0 0 {name=p14 lab=rep_p}
C {iopin.sym} 1400 -200 0 0 {name=p15 lab=rep_n}
C {ipin.sym} 1500 -200 0 0 {name=p16 lab=boost}
C {ipin.sym} 1600 -200 0 0 {name=p17 lab=boostb}
T {tail bias} -60 70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {diode for the 10 uA tail reference} 30 245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 200 0 0 {name=M2 l=1u w=80u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 230 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 220 200 0 0 {name=l8 lab=vdd}
T {40x for the 0.4 mA tail} 230 245 0 0 0.15 0.15 {}
T {input pair} -60 470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M3 l=0.5u w=1200u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l9 lab=tail}
C {lab_pin.sym} -20 600 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 630 0 0 {name=l11 lab=trim_p}
C {lab_pin.sym} 20 600 0 0 {name=l12 lab=vdd}
T {gm 3.4 mS at 0.2 mA, L 0.5 for first-stage gain} 30 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M4 l=0.5u w=1200u ng=60 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l13 lab=tail}
C {lab_pin.sym} 180 600 0 0 {name=l14 lab=inp}
C {lab_pin.sym} 220 630 0 0 {name=l15 lab=trim_n}
C {lab_pin.sym} 220 600 0 0 {name=l16 lab=vdd}
T {matches M3} 230 645 0 0 0.15 0.15 {}
T {first-stage cascode mirror, trim_p is the diode side and trim_n the output} -60 870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1000 0 0 {name=M5 l=0.6u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l17 lab=mirror_low_p}
C {lab_pin.sym} -20 1000 0 0 {name=l18 lab=trim_p}
C {lab_pin.sym} 20 1030 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 1000 0 0 {name=l20 lab=vss}
T {Vgs near the output gate level} 30 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1000 0 0 {name=M6 l=0.6u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l21 lab=mirror_low_n}
C {lab_pin.sym} 180 1000 0 0 {name=l22 lab=trim_p}
C {lab_pin.sym} 220 1030 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 1000 0 0 {name=l24 lab=vss}
T {matches M5} 230 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1000 0 0 {name=M28 l=0.45u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l25 lab=trim_p}
C {lab_pin.sym} 380 1000 0 0 {name=l26 lab=casc}
C {lab_pin.sym} 420 1030 0 0 {name=l27 lab=mirror_low_p}
C {lab_pin.sym} 420 1000 0 0 {name=l28 lab=vss}
T {cascode, short L as its gate is fixed} 430 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1000 0 0 {name=M29 l=0.45u w=200u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l29 lab=trim_n}
C {lab_pin.sym} 580 1000 0 0 {name=l30 lab=casc}
C {lab_pin.sym} 620 1030 0 0 {name=l31 lab=mirror_low_n}
C {lab_pin.sym} 620 1000 0 0 {name=l32 lab=vss}
T {raises the first-stage gain for the calibration read} 630 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=M30 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 780 1000 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 820 1030 0 0 {name=l35 lab=casc}
C {lab_pin.sym} 820 1000 0 0 {name=l36 lab=vdd}
T {10 uA} 830 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1000 0 0 {name=M31 l=2u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l37 lab=casc}
C {lab_pin.sym} 980 1000 0 0 {name=l38 lab=casc}
C {lab_pin.sym} 1020 1030 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1020 1000 0 0 {name=l40 lab=vss}
T {about 0.95 V cascode gate} 1030 1045 0 0 0.15 0.15 {}
T {output stage and replica} -60 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M7 l=0.5u w=600u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l42 lab=gate_p}
C {lab_pin.sym} 20 1430 0 0 {name=l43 lab=out}
C {lab_pin.sym} 20 1400 0 0 {name=l44 lab=vdd}
T {half width for gate capacitance, 25 mA at 3.0 V still} 30 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=M8 l=0.6u w=500u ng=25 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l45 lab=out}
C {lab_pin.sym} 180 1400 0 0 {name=l46 lab=trim_n}
C {lab_pin.sym} 220 1430 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 220 1400 0 0 {name=l48 lab=vss}
T {half width for gate capacitance, 25 mA at 0.7 V} 230 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=M9 l=0.5u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l50 lab=gate_p}
C {lab_pin.sym} 420 1430 0 0 {name=l51 lab=rep_p}
C {lab_pin.sym} 420 1400 0 0 {name=l52 lab=vdd}
T {1/100 of M7} 430 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=M10 l=0.6u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l53 lab=rep_n}
C {lab_pin.sym} 580 1400 0 0 {name=l54 lab=trim_n}
C {lab_pin.sym} 620 1430 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 1400 0 0 {name=l56 lab=vss}
T {1/100 of M8} 630 1445 0 0 0.15 0.15 {}
T {class-AB bias} -60 1670 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1800 0 0 {name=M11 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} -20 1800 0 0 {name=l58 lab=ib_ab}
C {lab_pin.sym} 20 1830 0 0 {name=l59 lab=ib_ab}
C {lab_pin.sym} 20 1800 0 0 {name=l60 lab=vdd}
T {diode for the 10 uA class-AB reference} 30 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1800 0 0 {name=M12 l=1u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 180 1800 0 0 {name=l62 lab=ib_ab}
C {lab_pin.sym} 220 1830 0 0 {name=l63 lab=gate_p}
C {lab_pin.sym} 220 1800 0 0 {name=l64 lab=vdd}
T {80 uA floating source} 230 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1800 0 0 {name=M13 l=1u w=4.8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 380 1800 0 0 {name=l66 lab=ib_ab}
C {lab_pin.sym} 420 1830 0 0 {name=l67 lab=vbn}
C {lab_pin.sym} 420 1800 0 0 {name=l68 lab=vdd}
T {24 uA into the NMOS stack} 430 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1800 0 0 {name=M14 l=0.6u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1770 0 0 {name=l69 lab=vbn}
C {lab_pin.sym} 580 1800 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 620 1830 0 0 {name=l71 lab=stack_n_mid}
C {lab_pin.sym} 620 1800 0 0 {name=l72 lab=vss}
T {M16 density at 24 uA} 630 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1800 0 0 {name=M15 l=0.6u w=12u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 0 {name=l73 lab=stack_n_mid}
C {lab_pin.sym} 780 1800 0 0 {name=l74 lab=stack_n_mid}
C {lab_pin.sym} 820 1830 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 820 1800 0 0 {name=l76 lab=vss}
T {with M14 sets 1.2 mA in M8} 830 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1800 0 0 {name=M16 l=0.6u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 0 {name=l77 lab=gate_p}
C {lab_pin.sym} 980 1800 0 0 {name=l78 lab=vbn}
C {lab_pin.sym} 1020 1830 0 0 {name=l79 lab=trim_n}
C {lab_pin.sym} 1020 1800 0 0 {name=l80 lab=vss}
T {floating NMOS, 40 uA} 1030 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1800 0 0 {name=M17 l=0.5u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 0 {name=l81 lab=gate_p}
C {lab_pin.sym} 1180 1800 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 1220 1830 0 0 {name=l83 lab=trim_n}
C {lab_pin.sym} 1220 1800 0 0 {name=l84 lab=vdd}
T {floating PMOS, 40 uA} 1230 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1800 0 0 {name=M18 l=0.5u w=14.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1770 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1380 1800 0 0 {name=l86 lab=stack_p_mid}
C {lab_pin.sym} 1420 1830 0 0 {name=l87 lab=stack_p_mid}
C {lab_pin.sym} 1420 1800 0 0 {name=l88 lab=vdd}
T {with M19 sets 1.2 mA in M7} 1430 1845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2000 0 0 {name=M19 l=0.5u w=24u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 0 {name=l89 lab=stack_p_mid}
C {lab_pin.sym} -20 2000 0 0 {name=l90 lab=vbp}
C {lab_pin.sym} 20 2030 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 20 2000 0 0 {name=l92 lab=vdd}
T {M17 density at 24 uA} 30 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2000 0 0 {name=M20 l=0.6u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1970 0 0 {name=l93 lab=vbp}
C {lab_pin.sym} 180 2000 0 0 {name=l94 lab=stack_n_mid}
C {lab_pin.sym} 220 2030 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 220 2000 0 0 {name=l96 lab=vss}
T {20 uA sink} 230 2045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2000 0 0 {name=M21 l=1.2u w=68u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1970 0 0 {name=l97 lab=trim_n}
C {lab_pin.sym} 380 2000 0 0 {name=l98 lab=stack_n_mid}
C {lab_pin.sym} 420 2030 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 420 2000 0 0 {name=l100 lab=vss}
T {floating sink, width set for zero systematic offset} 430 2045 0 0 0.15 0.15 {}
T {Miller branches, opened in calibration} -60 2270 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=C1 model=cap_cmim w=58e-6 l=58e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l103 lab=out}
C {lab_pin.sym} 200 2430 0 0 {name=l104 lab=miller_c}
T {5 pF into the cascode source, sized for the idle margin at slow_bcs} 230 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 2400 0 0 {name=M22 l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 0 {name=l105 lab=miller_c}
C {lab_pin.sym} 380 2400 0 0 {name=l106 lab=calb}
C {lab_pin.sym} 420 2430 0 0 {name=l107 lab=mirror_low_n}
C {lab_pin.sym} 420 2400 0 0 {name=l108 lab=vss}
T {about 100 ohm near vss} 430 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 2400 0 0 {name=R3 w=1.0e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 2370 0 0 {name=l109 lab=out}
C {lab_pin.sym} 600 2430 0 0 {name=l110 lab=miller_pr}
T {nulling resistor, zero near the sourcing crossover} 630 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 2400 0 0 {name=C6 model=cap_cmim w=22e-6 l=22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 2370 0 0 {name=l111 lab=miller_pr}
C {lab_pin.sym} 800 2430 0 0 {name=l112 lab=miller_pc}
T {0.7 pF on the PMOS gate keeps that path compensated when M7 carries the current} 830 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 2400 0 0 {name=M26 l=0.6u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 0 {name=l113 lab=miller_pc}
C {lab_pin.sym} 980 2400 0 0 {name=l114 lab=calb}
C {lab_pin.sym} 1020 2430 0 0 {name=l115 lab=gate_p}
C {lab_pin.sym} 1020 2400 0 0 {name=l116 lab=vss}
T {NMOS half of the gate-side switch} 1030 2445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2400 0 0 {name=M27 l=0.5u w=40u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 0 {name=l117 lab=gate_p}
C {lab_pin.sym} 1180 2400 0 0 {name=l118 lab=cal}
C {lab_pin.sym} 1220 2430 0 0 {name=l119 lab=miller_pc}
C {lab_pin.sym} 1220 2400 0 0 {name=l120 lab=vdd}
T {PMOS half, gate_p sits near vdd} 1230 2445 0 0 0.15 0.15 {}
T {calibration load} -60 2670 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 0 2800 0 0 {name=R2 w=4e-6 l=1.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2770 0 0 {name=l121 lab=out}
C {lab_pin.sym} 0 2830 0 0 {name=l122 lab=cal_load}
T {100 ohm} 30 2845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 2800 0 0 {name=M23 l=0.6u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2770 0 0 {name=l123 lab=cal_load}
C {lab_pin.sym} 180 2800 0 0 {name=l124 lab=cal}
C {lab_pin.sym} 220 2830 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 220 2800 0 0 {name=l126 lab=vss}
T {about 5 ohm} 230 2845 0 0 0.15 0.15 {}
T {auto-zero switch} -60 3070 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=M24 l=0.6u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 0 {name=l127 lab=trim_n}
C {lab_pin.sym} -20 3200 0 0 {name=l128 lab=az}
C {lab_pin.sym} 20 3230 0 0 {name=l129 lab=trim_p}
C {lab_pin.sym} 20 3200 0 0 {name=l130 lab=vss}
T {small, the nodes sit near 0.7 V} 30 3245 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 3200 0 0 {name=M25 l=0.6u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3170 0 0 {name=l131 lab=trim_n}
C {lab_pin.sym} 180 3200 0 0 {name=l132 lab=azb}
C {lab_pin.sym} 220 3230 0 0 {name=l133 lab=trim_n}
C {lab_pin.sym} 220 3200 0 0 {name=l134 lab=vss}
T {half-size dummy cancels injection} 230 3245 0 0 0.15 0.15 {}
T {tracking bias, boost switches the extra mirror fingers in} -60 3870 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4000 0 0 {name=M32 l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3970 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} -20 4000 0 0 {name=l142 lab=tail_boost}
C {lab_pin.sym} 20 4030 0 0 {name=l143 lab=tail}
C {lab_pin.sym} 20 4000 0 0 {name=l144 lab=vdd}
T {16 fingers like M2 for a 3x tail, as the DAC cells step} 30 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 4000 0 0 {name=M33 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 3970 0 0 {name=l145 lab=ib}
C {lab_pin.sym} 180 4000 0 0 {name=l146 lab=boostb}
C {lab_pin.sym} 220 4030 0 0 {name=l147 lab=tail_boost}
C {lab_pin.sym} 220 4000 0 0 {name=l148 lab=vdd}
T {joins the gate to the tail diode} 230 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 4000 0 0 {name=M34 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 3970 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 380 4000 0 0 {name=l150 lab=boost}
C {lab_pin.sym} 420 4030 0 0 {name=l151 lab=tail_boost}
C {lab_pin.sym} 420 4000 0 0 {name=l152 lab=vdd}
T {holds the fingers off at quiescent bias} 430 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 4000 0 0 {name=M35 l=1u w=28u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3970 0 0 {name=l153 lab=vdd}
C {lab_pin.sym} 580 4000 0 0 {name=l154 lab=ab_boost}
C {lab_pin.sym} 620 4030 0 0 {name=l155 lab=gate_p}
C {lab_pin.sym} 620 4000 0 0 {name=l156 lab=vdd}
T {floating source, width set for zero offset at tracking bias} 630 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 4000 0 0 {name=M36 l=1u w=9.6u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 3970 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 780 4000 0 0 {name=l158 lab=ab_boost}
C {lab_pin.sym} 820 4030 0 0 {name=l159 lab=vbn}
C {lab_pin.sym} 820 4000 0 0 {name=l160 lab=vdd}
T {stack, 3x class-AB reference at tracking bias} 830 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 4000 0 0 {name=M37 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 3970 0 0 {name=l161 lab=ib_ab}
C {lab_pin.sym} 980 4000 0 0 {name=l162 lab=boostb}
C {lab_pin.sym} 1020 4030 0 0 {name=l163 lab=ab_boost}
C {lab_pin.sym} 1020 4000 0 0 {name=l164 lab=vdd}
T {joins the gate to the class-AB diode} 1030 4045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 4000 0 0 {name=M38 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3970 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 1180 4000 0 0 {name=l166 lab=boost}
C {lab_pin.sym} 1220 4030 0 0 {name=l167 lab=ab_boost}
C {lab_pin.sym} 1220 4000 0 0 {name=l168 lab=vdd}
T {holds the fingers off at quiescent bias} 1230 4045 0 0 0.15 0.15 {}
