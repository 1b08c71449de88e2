v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -860 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -820 0 0 {name=p3 lab=vcm}
C {iopin.sym} -600 -780 0 0 {name=p4 lab=ib}
C {iopin.sym} -600 -740 0 0 {name=p5 lab=s1}
C {iopin.sym} -600 -700 0 0 {name=p6 lab=s2}
C {iopin.sym} -600 -660 0 0 {name=p7 lab=s3}
C {iopin.sym} -600 -620 0 0 {name=p8 lab=s4}
C {iopin.sym} -600 -580 0 0 {name=p9 lab=r1s}
C {iopin.sym} -600 -540 0 0 {name=p10 lab=r2bs}
C {iopin.sym} -600 -500 0 0 {name=p11 lab=r4bs}
C {iopin.sym} -600 -460 0 0 {name=p12 lab=w2}
C {iopin.sym} -600 -420 0 0 {name=p13 lab=p1}
C {iopin.sym} -600 -380 0 0 {name=p14 lab=p2}
C {iopin.sym} -600 -340 0 0 {name=p15 lab=n2}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -900 0 0 {name=MD1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -930 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -870 0 1 {name=l2 sig_type=std_logic lab=g1}
C {lab_pin.sym} -220 -900 0 0 {name=l3 sig_type=std_logic lab=s1}
C {lab_pin.sym} -180 -900 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -700 0 0 {name=MD1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -730 0 1 {name=l5 sig_type=std_logic lab=g1}
C {lab_pin.sym} -180 -670 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -700 0 0 {name=l7 sig_type=std_logic lab=s1}
C {lab_pin.sym} -180 -700 0 1 {name=l8 sig_type=std_logic lab=vss}
T {driver, gate low turns the switch on} -110 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -800 0 0 {name=MS1 l=0.13u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -830 0 1 {name=l9 sig_type=std_logic lab=p1}
C {lab_pin.sym} 120 -770 0 1 {name=l10 sig_type=std_logic lab=r1s}
C {lab_pin.sym} 80 -800 0 0 {name=l11 sig_type=std_logic lab=g1}
C {lab_pin.sym} 120 -800 0 1 {name=l12 sig_type=std_logic lab=vcm}
T {S1 carries R1 21.0k, Ron 1% is 210 ohm, sized at 0.70 V ss_cold} 20 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -900 0 0 {name=MD2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -930 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -870 0 1 {name=l14 sig_type=std_logic lab=g2}
C {lab_pin.sym} 480 -900 0 0 {name=l15 sig_type=std_logic lab=s2}
C {lab_pin.sym} 520 -900 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -700 0 0 {name=MD2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -730 0 1 {name=l17 sig_type=std_logic lab=g2}
C {lab_pin.sym} 520 -670 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 -700 0 0 {name=l19 sig_type=std_logic lab=s2}
C {lab_pin.sym} 520 -700 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -800 0 0 {name=MS2 l=0.13u w=126u ng=21 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -830 0 1 {name=l21 sig_type=std_logic lab=p2}
C {lab_pin.sym} 820 -770 0 1 {name=l22 sig_type=std_logic lab=r2bs}
C {lab_pin.sym} 780 -800 0 0 {name=l23 sig_type=std_logic lab=g2}
C {lab_pin.sym} 820 -800 0 1 {name=l24 sig_type=std_logic lab=vcm}
T {S2 carries R2b 8.4k, Ron 1% is 84 ohm, sized at 0.70 V ss_cold} 720 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -900 0 0 {name=MD3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -930 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -870 0 1 {name=l26 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1180 -900 0 0 {name=l27 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 -900 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -700 0 0 {name=MD3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l29 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1220 -670 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -700 0 0 {name=l31 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 -700 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -800 0 0 {name=MS3 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 1 {name=l33 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1520 -770 0 1 {name=l34 sig_type=std_logic lab=r4bs}
C {lab_pin.sym} 1480 -800 0 0 {name=l35 sig_type=std_logic lab=g3}
C {lab_pin.sym} 1520 -800 0 1 {name=l36 sig_type=std_logic lab=vcm}
T {S3 carries R4b 23.8k, Ron 1% is 238 ohm, sized at 0.70 V ss_cold} 1420 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -900 0 0 {name=MD4P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -930 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -870 0 1 {name=l38 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1880 -900 0 0 {name=l39 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1920 -900 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 -700 0 0 {name=MD4N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -730 0 1 {name=l41 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1920 -670 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 -700 0 0 {name=l43 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1920 -700 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -800 0 0 {name=MS4 l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -830 0 1 {name=l45 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2220 -770 0 1 {name=l46 sig_type=std_logic lab=r4bs}
C {lab_pin.sym} 2180 -800 0 0 {name=l47 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2220 -800 0 1 {name=l48 sig_type=std_logic lab=vcm}
T {S4 carries R4b 23.8k, Ron 1% is 238 ohm, sized at 0.70 V ss_cold} 2120 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -400 0 0 {name=ME1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -180 -370 0 1 {name=l50 sig_type=std_logic lab=e4}
C {lab_pin.sym} -220 -400 0 0 {name=l51 sig_type=std_logic lab=g4}
C {lab_pin.sym} -180 -400 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=ME1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -180 -230 0 1 {name=l53 sig_type=std_logic lab=e4}
C {lab_pin.sym} -180 -170 0 1 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} -220 -200 0 0 {name=l55 sig_type=std_logic lab=g4}
C {lab_pin.sym} -180 -200 0 1 {name=l56 sig_type=std_logic lab=vss}
T {e4 high enables the limiter} -110 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MB1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -430 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -370 0 1 {name=l58 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 -400 0 0 {name=l59 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -400 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {ib diode, 2 uA sunk by hubiq_bias} 290 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MB2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -370 0 1 {name=l62 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 -400 0 0 {name=l63 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -400 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=MB3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -370 0 1 {name=l66 sig_type=std_logic lab=ib}
C {lab_pin.sym} 580 -400 0 0 {name=l67 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 -400 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=MB4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -370 0 1 {name=l70 sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 -400 0 0 {name=l71 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 -400 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=MB5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -370 0 1 {name=l74 sig_type=std_logic lab=ib}
C {lab_pin.sym} 980 -400 0 0 {name=l75 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -400 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MM1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l78 sig_type=std_logic lab=tm}
C {lab_pin.sym} 180 -100 0 0 {name=l79 sig_type=std_logic lab=ib}
C {lab_pin.sym} 220 -100 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {4/5 copy sets I_t} 290 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MM2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l82 sig_type=std_logic lab=tm}
C {lab_pin.sym} 380 -100 0 0 {name=l83 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -100 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MM3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l86 sig_type=std_logic lab=tm}
C {lab_pin.sym} 580 -100 0 0 {name=l87 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 -100 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MM4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l90 sig_type=std_logic lab=tm}
C {lab_pin.sym} 780 -100 0 0 {name=l91 sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 -100 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MEN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l93 sig_type=std_logic lab=tm}
C {lab_pin.sym} 220 230 0 1 {name=l94 sig_type=std_logic lab=nt}
C {lab_pin.sym} 180 200 0 0 {name=l95 sig_type=std_logic lab=g4}
C {lab_pin.sym} 220 200 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {series enable} 290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MOFF l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l97 sig_type=std_logic lab=nt}
C {lab_pin.sym} 620 230 0 1 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l99 sig_type=std_logic lab=g4}
C {lab_pin.sym} 620 200 0 1 {name=l100 sig_type=std_logic lab=vss}
T {holds tail off} 690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MT0 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l101 sig_type=std_logic lab=nt}
C {lab_pin.sym} 220 530 0 1 {name=l102 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 500 0 0 {name=l103 sig_type=std_logic lab=nt}
C {lab_pin.sym} 220 500 0 1 {name=l104 sig_type=std_logic lab=vss}
T {tail diode} 290 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MT1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l105 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 530 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 500 0 0 {name=l107 sig_type=std_logic lab=nt}
C {lab_pin.sym} 620 500 0 1 {name=l108 sig_type=std_logic lab=vss}
T {tail I_t} 690 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l109 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 230 0 1 {name=l110 sig_type=std_logic lab=tail}
C {lab_pin.sym} 980 200 0 0 {name=l111 sig_type=std_logic lab=w2}
C {lab_pin.sym} 1020 200 0 1 {name=l112 sig_type=std_logic lab=vss}
T {pair in weak inversion, V_lin near 2 n UT} 1090 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M2 l=1u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l113 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 230 0 1 {name=l114 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1380 200 0 0 {name=l115 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1420 200 0 1 {name=l116 sig_type=std_logic lab=vss}
T {both drains on diodes, so the pair sees equal V_DS} 1490 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M3 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -70 0 1 {name=l118 sig_type=std_logic lab=d1}
C {lab_pin.sym} 980 -100 0 0 {name=l119 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 -100 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {short mirrors keep the phase lag near 2 deg at 1 MHz} 1090 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=M4 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l121 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -70 0 1 {name=l122 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1380 -100 0 0 {name=l123 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 -100 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M5 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -70 0 1 {name=l126 sig_type=std_logic lab=ol}
C {lab_pin.sym} 1780 -100 0 0 {name=l127 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1820 -100 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {sources I1 into p2} 1890 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=M6 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -70 0 1 {name=l130 sig_type=std_logic lab=d3c}
C {lab_pin.sym} 2180 -100 0 0 {name=l131 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2220 -100 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M7 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l133 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2220 230 0 1 {name=l134 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 200 0 0 {name=l135 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2220 200 0 1 {name=l136 sig_type=std_logic lab=vss}
T {cascoded, so short devices will do} 2290 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l137 sig_type=std_logic lab=y8}
C {lab_pin.sym} 1820 230 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l139 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1820 200 0 1 {name=l140 sig_type=std_logic lab=vss}
T {sinks I2 from p2} 1890 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 200 0 0 {name=MC7 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 170 0 1 {name=l141 sig_type=std_logic lab=d3c}
C {lab_pin.sym} 2620 230 0 1 {name=l142 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2580 200 0 0 {name=l143 sig_type=std_logic lab=d3c}
C {lab_pin.sym} 2620 200 0 1 {name=l144 sig_type=std_logic lab=vss}
T {cascodes hold M8 at the V_DS of M7} 2690 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 500 0 0 {name=MC8 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 470 0 1 {name=l145 sig_type=std_logic lab=ol}
C {lab_pin.sym} 2220 530 0 1 {name=l146 sig_type=std_logic lab=y8}
C {lab_pin.sym} 2180 500 0 0 {name=l147 sig_type=std_logic lab=d3c}
C {lab_pin.sym} 2220 500 0 1 {name=l148 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 500 0 0 {name=MSL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l149 sig_type=std_logic lab=ol}
C {lab_pin.sym} 1820 530 0 1 {name=l150 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1780 500 0 0 {name=l151 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1820 500 0 1 {name=l152 sig_type=std_logic lab=vcm}
T {output switch, stops leakage into p2 when off} 1890 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=MPOFF1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -430 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -370 0 1 {name=l154 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2580 -400 0 0 {name=l155 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2620 -400 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {mirrors off when disabled} 2690 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -100 0 0 {name=MPOFF2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -70 0 1 {name=l158 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2580 -100 0 0 {name=l159 sig_type=std_logic lab=e4}
C {lab_pin.sym} 2620 -100 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {Test-mode limiter into p2, normalised to w0 C = 62.8 uS at 1 MHz and 10 pF
Gm = 24 uS (0.38), I_t = 1.65 uA, V_lin = I_t / Gm = 68 mV at tt
Test-mode damping: g_a - g_b = 0.37 plus Z-node loss, less about 0.15 of loop excess phase, leaves 0.24; 0.24 - 0.38 = -0.14, so Q is near -7
I_out = I_t tanh((V(w2) - V(vcm)) / V_lin), the pair in weak inversion makes V_lin about 2 n UT
I_t is 4/5 of ib, and the MM to MB unit ratio is the knob for Q} -600 800 0 0 0.3 0.3 {}
