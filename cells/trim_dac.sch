v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} 100 -200 0 0 {name=p2 lab=vss}
C {iopin.sym} 200 -200 0 0 {name=p3 lab=ib}
C {ipin.sym} 300 -200 0 0 {name=p4 lab=code0}
C {ipin.sym} 400 -200 0 0 {name=p5 lab=code1}
C {ipin.sym} 500 -200 0 0 {name=p6 lab=code2}
C {ipin.sym} 600 -200 0 0 {name=p7 lab=code3}
C {ipin.sym} 700 -200 0 0 {name=p8 lab=code4}
C {ipin.sym} 800 -200 0 0 {name=p9 lab=code5}
C {ipin.sym} 900 -200 0 0 {name=p10 lab=code0b}
C {ipin.sym} 1000 -200 0 0 {name=p11 lab=code1b}
C {ipin.sym} 1100 -200 0 0 {name=p12 lab=code2b}
C {ipin.sym} 1200 -200 0 0 {name=p13 lab=code3b}
C {ipin.sym} 1300 -200 0 0 {name=p14 lab=code4b}
C {ipin.sym} 1400 -200 0 0 {name=p15 lab=code5b}
C {iopin.sym} 1500 -200 0 0 {name=p16 lab=trim_p}
C {iopin.sym} 1600 -200 0 0 {name=p17 lab=trim_n}
C {ipin.sym} 1700 -200 0 0 {name=p18 lab=boost}
C {ipin.sym} 1800 -200 0 0 {name=p19 lab=boostb}
T {reference} -60 70 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1 l=4u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 230 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 200 0 0 {name=l4 lab=vdd}
T {8 unit fingers at 10 uA set the LSB current, for +-20 mV at slow} 30 245 0 0 0.15 0.15 {}
T {binary cells, a high bit steers its current to trim_p} -60 470 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M2 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 630 0 0 {name=l7 lab=cell0}
C {lab_pin.sym} 20 600 0 0 {name=l8 lab=vdd}
T {1 unit fingers} 30 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 600 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l9 lab=cell0}
C {lab_pin.sym} 180 600 0 0 {name=l10 lab=code0b}
C {lab_pin.sym} 220 630 0 0 {name=l11 lab=trim_p}
C {lab_pin.sym} 220 600 0 0 {name=l12 lab=vdd}
T {full-swing gate} 230 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 600 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l13 lab=cell0}
C {lab_pin.sym} 380 600 0 0 {name=l14 lab=code0}
C {lab_pin.sym} 420 630 0 0 {name=l15 lab=trim_n}
C {lab_pin.sym} 420 600 0 0 {name=l16 lab=vdd}
T {full-swing gate} 430 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M5 l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 580 600 0 0 {name=l18 lab=ib}
C {lab_pin.sym} 620 630 0 0 {name=l19 lab=cell1}
C {lab_pin.sym} 620 600 0 0 {name=l20 lab=vdd}
T {2 unit fingers} 630 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=M6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l21 lab=cell1}
C {lab_pin.sym} 780 600 0 0 {name=l22 lab=code1b}
C {lab_pin.sym} 820 630 0 0 {name=l23 lab=trim_p}
C {lab_pin.sym} 820 600 0 0 {name=l24 lab=vdd}
T {full-swing gate} 830 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 600 0 0 {name=M7 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l25 lab=cell1}
C {lab_pin.sym} 980 600 0 0 {name=l26 lab=code1}
C {lab_pin.sym} 1020 630 0 0 {name=l27 lab=trim_n}
C {lab_pin.sym} 1020 600 0 0 {name=l28 lab=vdd}
T {full-swing gate} 1030 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M8 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 1220 630 0 0 {name=l31 lab=cell2}
C {lab_pin.sym} 1220 600 0 0 {name=l32 lab=vdd}
T {4 unit fingers} 1230 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 600 0 0 {name=M9 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l33 lab=cell2}
C {lab_pin.sym} 1380 600 0 0 {name=l34 lab=code2b}
C {lab_pin.sym} 1420 630 0 0 {name=l35 lab=trim_p}
C {lab_pin.sym} 1420 600 0 0 {name=l36 lab=vdd}
T {full-swing gate} 1430 645 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M10 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l37 lab=cell2}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=code2}
C {lab_pin.sym} 20 830 0 0 {name=l39 lab=trim_n}
C {lab_pin.sym} 20 800 0 0 {name=l40 lab=vdd}
T {full-swing gate} 30 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 800 0 0 {name=M11 l=4u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 180 800 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 220 830 0 0 {name=l43 lab=cell3}
C {lab_pin.sym} 220 800 0 0 {name=l44 lab=vdd}
T {8 unit fingers} 230 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 800 0 0 {name=M12 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l45 lab=cell3}
C {lab_pin.sym} 380 800 0 0 {name=l46 lab=code3b}
C {lab_pin.sym} 420 830 0 0 {name=l47 lab=trim_p}
C {lab_pin.sym} 420 800 0 0 {name=l48 lab=vdd}
T {full-swing gate} 430 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 800 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l49 lab=cell3}
C {lab_pin.sym} 580 800 0 0 {name=l50 lab=code3}
C {lab_pin.sym} 620 830 0 0 {name=l51 lab=trim_n}
C {lab_pin.sym} 620 800 0 0 {name=l52 lab=vdd}
T {full-swing gate} 630 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=M14 l=4u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 820 830 0 0 {name=l55 lab=cell4}
C {lab_pin.sym} 820 800 0 0 {name=l56 lab=vdd}
T {16 unit fingers} 830 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 800 0 0 {name=M15 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l57 lab=cell4}
C {lab_pin.sym} 980 800 0 0 {name=l58 lab=code4b}
C {lab_pin.sym} 1020 830 0 0 {name=l59 lab=trim_p}
C {lab_pin.sym} 1020 800 0 0 {name=l60 lab=vdd}
T {full-swing gate} 1030 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=M16 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l61 lab=cell4}
C {lab_pin.sym} 1180 800 0 0 {name=l62 lab=code4}
C {lab_pin.sym} 1220 830 0 0 {name=l63 lab=trim_n}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=vdd}
T {full-swing gate} 1230 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 800 0 0 {name=M17 l=4u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1420 830 0 0 {name=l67 lab=cell5}
C {lab_pin.sym} 1420 800 0 0 {name=l68 lab=vdd}
T {32 unit fingers} 1430 845 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=M18 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l69 lab=cell5}
C {lab_pin.sym} -20 1000 0 0 {name=l70 lab=code5b}
C {lab_pin.sym} 20 1030 0 0 {name=l71 lab=trim_p}
C {lab_pin.sym} 20 1000 0 0 {name=l72 lab=vdd}
T {full-swing gate} 30 1045 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=M19 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 0 {name=l73 lab=cell5}
C {lab_pin.sym} 180 1000 0 0 {name=l74 lab=code5}
C {lab_pin.sym} 220 1030 0 0 {name=l75 lab=trim_n}
C {lab_pin.sym} 220 1000 0 0 {name=l76 lab=vdd}
T {full-swing gate} 230 1045 0 0 0.15 0.15 {}
T {tracking bias, two more fingers beside each finger as the tail steps 3x} -60 1270 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1400 0 0 {name=M20 l=4u w=2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l78 lab=cell_boost}
C {lab_pin.sym} 20 1430 0 0 {name=l79 lab=cell0}
C {lab_pin.sym} 20 1400 0 0 {name=l80 lab=vdd}
T {2 unit fingers} 30 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1400 0 0 {name=M21 l=4u w=4u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 180 1400 0 0 {name=l82 lab=cell_boost}
C {lab_pin.sym} 220 1430 0 0 {name=l83 lab=cell1}
C {lab_pin.sym} 220 1400 0 0 {name=l84 lab=vdd}
T {4 unit fingers} 230 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1400 0 0 {name=M22 l=4u w=8u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 380 1400 0 0 {name=l86 lab=cell_boost}
C {lab_pin.sym} 420 1430 0 0 {name=l87 lab=cell2}
C {lab_pin.sym} 420 1400 0 0 {name=l88 lab=vdd}
T {8 unit fingers} 430 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1400 0 0 {name=M23 l=4u w=16u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 580 1400 0 0 {name=l90 lab=cell_boost}
C {lab_pin.sym} 620 1430 0 0 {name=l91 lab=cell3}
C {lab_pin.sym} 620 1400 0 0 {name=l92 lab=vdd}
T {16 unit fingers} 630 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1400 0 0 {name=M24 l=4u w=32u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l94 lab=cell_boost}
C {lab_pin.sym} 820 1430 0 0 {name=l95 lab=cell4}
C {lab_pin.sym} 820 1400 0 0 {name=l96 lab=vdd}
T {32 unit fingers} 830 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1400 0 0 {name=M25 l=4u w=64u ng=64 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 980 1400 0 0 {name=l98 lab=cell_boost}
C {lab_pin.sym} 1020 1430 0 0 {name=l99 lab=cell5}
C {lab_pin.sym} 1020 1400 0 0 {name=l100 lab=vdd}
T {64 unit fingers} 1030 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1400 0 0 {name=M26 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l101 lab=ib}
C {lab_pin.sym} 1180 1400 0 0 {name=l102 lab=boostb}
C {lab_pin.sym} 1220 1430 0 0 {name=l103 lab=cell_boost}
C {lab_pin.sym} 1220 1400 0 0 {name=l104 lab=vdd}
T {joins the gate to the reference} 1230 1445 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1400 0 0 {name=M27 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 1380 1400 0 0 {name=l106 lab=boost}
C {lab_pin.sym} 1420 1430 0 0 {name=l107 lab=cell_boost}
C {lab_pin.sym} 1420 1400 0 0 {name=l108 lab=vdd}
T {holds the cells off at quiescent bias} 1430 1445 0 0 0.15 0.15 {}
