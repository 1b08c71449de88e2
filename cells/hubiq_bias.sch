v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=ib1}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ib2}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=ib3}
T {Constant-gm beta multiplier, K = 4, gm(M1) = 1/Rs, 10 uA at tt} -400 -700 0 0 0.2 0.2 {}
T {every PMOS has its bulk on vdd, which keeps its well junctions reverse biased at 105 C} -400 -670 0 0 0.2 0.2 {}
T {all NMOS and PMOS branches are cascoded, so the current moves about 1.5% from 1.08 to 1.32 V} -400 -640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M3 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -500 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -470 0 1 {name=l3 lab=xp3}
C {lab_pin.sym} 20 -500 0 1 {name=l4 lab=vdd}
T {8u/2u, V_SD near 0.2 V under the cascode} 60 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M3c l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=xp3}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=vcp}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=ng}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -500 0 0 {name=M4 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 180 -500 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 220 -470 0 1 {name=l11 lab=xp4}
C {lab_pin.sym} 220 -500 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=M4c l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l13 lab=xp4}
C {lab_pin.sym} 180 -300 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 220 -270 0 1 {name=l15 lab=pg}
C {lab_pin.sym} 220 -300 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M1c l=1u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l17 lab=ng}
C {lab_pin.sym} -20 -100 0 0 {name=l18 lab=vcn}
C {lab_pin.sym} 20 -70 0 1 {name=l19 lab=xn1}
C {lab_pin.sym} 20 -100 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l21 lab=xn1}
C {lab_pin.sym} -20 100 0 0 {name=l22 lab=ng}
C {lab_pin.sym} 20 130 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l24 lab=vss}
T {5 fingers of 1.6u/4u, gm/Id 10 at tt} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=M2ac l=1u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 180 -100 0 0 {name=l26 lab=vcn}
C {lab_pin.sym} 220 -70 0 1 {name=l27 lab=xn2}
C {lab_pin.sym} 220 -100 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2a l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l29 lab=xn2}
C {lab_pin.sym} 180 100 0 0 {name=l30 lab=ng}
C {lab_pin.sym} 220 130 0 1 {name=l31 lab=src}
C {lab_pin.sym} 220 100 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M2bc l=1u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 380 -100 0 0 {name=l34 lab=vcn}
C {lab_pin.sym} 420 -70 0 1 {name=l35 lab=xn2}
C {lab_pin.sym} 420 -100 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2b l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l37 lab=xn2}
C {lab_pin.sym} 380 100 0 0 {name=l38 lab=ng}
C {lab_pin.sym} 420 130 0 1 {name=l39 lab=src}
C {lab_pin.sym} 420 100 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -100 0 0 {name=M2cc l=1u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l41 lab=pg}
C {lab_pin.sym} 580 -100 0 0 {name=l42 lab=vcn}
C {lab_pin.sym} 620 -70 0 1 {name=l43 lab=xn2}
C {lab_pin.sym} 620 -100 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M2c l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l45 lab=xn2}
C {lab_pin.sym} 580 100 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 620 130 0 1 {name=l47 lab=src}
C {lab_pin.sym} 620 100 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=M2dc l=1u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l49 lab=pg}
C {lab_pin.sym} 780 -100 0 0 {name=l50 lab=vcn}
C {lab_pin.sym} 820 -70 0 1 {name=l51 lab=xn2}
C {lab_pin.sym} 820 -100 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M2d l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l53 lab=xn2}
C {lab_pin.sym} 780 100 0 0 {name=l54 lab=ng}
C {lab_pin.sym} 820 130 0 1 {name=l55 lab=src}
C {lab_pin.sym} 820 100 0 1 {name=l56 lab=vss}
C {sg13g2_pr/rppd.sym} 500 300 0 0 {name=R1 w=1u l=35.5u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 500 270 0 1 {name=l57 lab=src}
C {lab_pin.sym} 500 330 0 1 {name=l58 lab=vss}
T {Rs sets gm and the 10 uA} 540 340 0 0 0.2 0.2 {}
T {K = 4 as four copies of M1 with their cascodes} 200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=M12 l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 980 -500 0 0 {name=l60 lab=vcp}
C {lab_pin.sym} 1020 -470 0 1 {name=l61 lab=vcp}
C {lab_pin.sym} 1020 -500 0 1 {name=l62 lab=vdd}
T {narrow diode puts vcp a V_SG plus 0.15 V below vdd} 1060 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M13 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l63 lab=vcp}
C {lab_pin.sym} 980 100 0 0 {name=l64 lab=ng}
C {lab_pin.sym} 1020 130 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l66 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -500 0 0 {name=M14 l=2u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1180 -500 0 0 {name=l68 lab=pg}
C {lab_pin.sym} 1220 -470 0 1 {name=l69 lab=vcn}
C {lab_pin.sym} 1220 -500 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=M15 l=4u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l71 lab=vcn}
C {lab_pin.sym} 1180 100 0 0 {name=l72 lab=vcn}
C {lab_pin.sym} 1220 130 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l74 lab=vss}
T {narrow diode, drains of M1 and M7 near 0.2 V} 1260 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -500 0 0 {name=M5 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -530 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1380 -500 0 0 {name=l76 lab=st}
C {lab_pin.sym} 1420 -470 0 1 {name=l77 lab=ng}
C {lab_pin.sym} 1420 -500 0 1 {name=l78 lab=vdd}
T {kicks ng while st is low} 1460 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -500 0 0 {name=M6 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1580 -500 0 0 {name=l80 lab=pg}
C {lab_pin.sym} 1620 -470 0 1 {name=l81 lab=st}
C {lab_pin.sym} 1620 -500 0 1 {name=l82 lab=vdd}
T {pulls st to vdd once the core runs} 1660 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -300 0 0 {name=M10 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l83 lab=st}
C {lab_pin.sym} 1580 -300 0 0 {name=l84 lab=pg}
C {lab_pin.sym} 1620 -270 0 1 {name=l85 lab=lk}
C {lab_pin.sym} 1620 -300 0 1 {name=l86 lab=vss}
T {weak pull-down so that an operating point finds the running state, nA at V_GS = pg - ng} 1660 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=M11 l=20u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l87 lab=lk}
C {lab_pin.sym} 1580 -100 0 0 {name=l88 lab=pg}
C {lab_pin.sym} 1620 -70 0 1 {name=l89 lab=ng}
C {lab_pin.sym} 1620 -100 0 1 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -480 0 0 {name=C1 w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1800 -510 0 1 {name=l91 lab=st}
C {lab_pin.sym} 1800 -450 0 1 {name=l92 lab=vss}
T {holds st low while vdd ramps} 1840 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=M7c l=1u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 1 {name=l93 lab=ib1}
C {lab_pin.sym} 2080 -100 0 0 {name=l94 lab=vcn}
C {lab_pin.sym} 2120 -70 0 1 {name=l95 lab=xib1}
C {lab_pin.sym} 2120 -100 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M7 l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l97 lab=xib1}
C {lab_pin.sym} 2080 100 0 0 {name=l98 lab=ng}
C {lab_pin.sym} 2120 130 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l100 lab=vss}
T {10 uA} 2160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=M8c l=1u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -130 0 1 {name=l101 lab=ib2}
C {lab_pin.sym} 2280 -100 0 0 {name=l102 lab=vcn}
C {lab_pin.sym} 2320 -70 0 1 {name=l103 lab=xib2}
C {lab_pin.sym} 2320 -100 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=M8 l=4u w=8u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l105 lab=xib2}
C {lab_pin.sym} 2280 100 0 0 {name=l106 lab=ng}
C {lab_pin.sym} 2320 130 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l108 lab=vss}
T {10 uA} 2360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -100 0 0 {name=M9c l=1u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 1 {name=l109 lab=ib3}
C {lab_pin.sym} 2480 -100 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 2520 -70 0 1 {name=l111 lab=xib3}
C {lab_pin.sym} 2520 -100 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=M9 l=4u w=1.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l113 lab=xib3}
C {lab_pin.sym} 2480 100 0 0 {name=l114 lab=ng}
C {lab_pin.sym} 2520 130 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l116 lab=vss}
T {2 uA, one finger} 2560 140 0 0 0.2 0.2 {}
