v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p3 lab=vcm}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=ib}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=p}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=n}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=z}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=w}
T {bias} 0 -800 0 0 0.4 0.4 {}
T {replica} 600 -800 0 0 0.4 0.4 {}
T {P cell} 1000 -800 0 0 0.4 0.4 {}
T {N cell} 1800 -800 0 0 0.4 0.4 {}
T {P mirror into Z} 2600 -800 0 0 0.4 0.4 {}
T {W buffer} 3200 -800 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=1u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -630 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=ib}
T {10 uA diode, 0.5 uA/um sets every PMOS source} 60 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -600 0 0 {name=C7 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l5 sig_type=std_logic lab=ib}
C {lab_pin.sym} 300 -570 0 1 {name=l6 sig_type=std_logic lab=vss}
T {holds ib} 340 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M2 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l7 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 -400 0 0 {name=l8 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 1 {name=l10 sig_type=std_logic lab=ib}
T {5 uA into NMOS reference} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -20 -200 0 0 {name=l12 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -170 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l14 sig_type=std_logic lab=vss}
T {NMOS reference, 0.5 uA/um} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l15 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 0 0 0 {name=l16 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l18 sig_type=std_logic lab=ib}
T {2 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=3u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l19 sig_type=std_logic lab=vcn}
C {lab_pin.sym} -20 200 0 0 {name=l20 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l22 sig_type=std_logic lab=vss}
T {narrow diode, cascode sources 0.10 to 0.22 V} 60 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 200 0 0 {name=C4 w=36u l=36u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 170 0 1 {name=l23 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 300 230 0 1 {name=l24 sig_type=std_logic lab=vss}
T {holds vcn} 340 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M26 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=va}
C {lab_pin.sym} -20 400 0 0 {name=l26 sig_type=std_logic lab=va}
C {lab_pin.sym} 20 370 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l28 sig_type=std_logic lab=va}
T {two diodes in series for vcp} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M34 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l29 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 600 0 0 {name=l30 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 20 570 0 1 {name=l31 sig_type=std_logic lab=va}
C {lab_pin.sym} 20 600 0 1 {name=l32 sig_type=std_logic lab=vcp}
T {each stays under 0.42 V} 60 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=M27 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l33 sig_type=std_logic lab=vcp}
C {lab_pin.sym} -20 800 0 0 {name=l34 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 830 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l36 sig_type=std_logic lab=vss}
T {2 uA} 60 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C5 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 570 0 1 {name=l37 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 300 630 0 1 {name=l38 sig_type=std_logic lab=vss}
T {holds vcp} 340 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M35 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l39 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -20 1000 0 0 {name=l40 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 970 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l42 sig_type=std_logic lab=ib}
T {2 uA} 60 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M36 l=4.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l43 sig_type=std_logic lab=vcg}
C {lab_pin.sym} -20 1200 0 0 {name=l44 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 20 1230 0 1 {name=l45 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l46 sig_type=std_logic lab=vss}
T {4.5 um diode keeps the fold sink and M23 saturated at both extremes} 60 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=C8 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l47 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 300 1230 0 1 {name=l48 sig_type=std_logic lab=vss}
T {holds vcg} 340 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M6 l=0.5u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -570 0 1 {name=l49 sig_type=std_logic lab=vg}
C {lab_pin.sym} 580 -600 0 0 {name=l50 sig_type=std_logic lab=vg}
C {lab_pin.sym} 620 -630 0 1 {name=l51 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 -600 0 1 {name=l52 sig_type=std_logic lab=vg}
T {replica, half width at half current} 660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M7 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l53 sig_type=std_logic lab=vg}
C {lab_pin.sym} 580 -400 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 -370 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {2.5 uA drawn from vcm} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -200 0 0 {name=C6 w=26u l=26u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -230 0 1 {name=l57 sig_type=std_logic lab=vg}
C {lab_pin.sym} 600 -170 0 1 {name=l58 sig_type=std_logic lab=vss}
T {holds follower gates} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -600 0 0 {name=M8 l=1u w=54u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -570 0 1 {name=l59 sig_type=std_logic lab=p}
C {lab_pin.sym} 980 -600 0 0 {name=l60 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1020 -630 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -600 0 1 {name=l62 sig_type=std_logic lab=ib}
T {27 uA source} 1060 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M9 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -370 0 1 {name=l63 sig_type=std_logic lab=xp}
C {lab_pin.sym} 980 -400 0 0 {name=l64 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1020 -430 0 1 {name=l65 sig_type=std_logic lab=p}
C {lab_pin.sym} 1020 -400 0 1 {name=l66 sig_type=std_logic lab=vg}
T {follower, 5 uA} 1060 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M10 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l67 sig_type=std_logic lab=xp}
C {lab_pin.sym} 980 -200 0 0 {name=l68 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 -170 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l70 sig_type=std_logic lab=vss}
T {5 uA sink} 1060 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -400 0 0 {name=C1 w=13u l=13u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1300 -430 0 1 {name=l71 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1300 -370 0 1 {name=l72 sig_type=std_logic lab=p}
T {Miller across the shunt} 1340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M28 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l77 sig_type=std_logic lab=p}
C {lab_pin.sym} 980 200 0 0 {name=l78 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1020 230 0 1 {name=l79 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1020 200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {short cascode, keeps X-P loop fast} 1060 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=M11 l=1u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l81 sig_type=std_logic lab=sp}
C {lab_pin.sym} 980 400 0 0 {name=l82 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1020 430 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {shunt, 22 uA standing} 1060 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M29 l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l85 sig_type=std_logic lab=pm}
C {lab_pin.sym} 1480 200 0 0 {name=l86 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1520 230 0 1 {name=l87 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1520 200 0 1 {name=l88 sig_type=std_logic lab=vss}
T {copy cascode} 1560 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M12 l=1u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l89 sig_type=std_logic lab=mp}
C {lab_pin.sym} 1480 400 0 0 {name=l90 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1520 430 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l92 sig_type=std_logic lab=vss}
T {copy of shunt} 1560 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -600 0 0 {name=M13 l=1u w=54u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -570 0 1 {name=l93 sig_type=std_logic lab=n}
C {lab_pin.sym} 1780 -600 0 0 {name=l94 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 -630 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 -600 0 1 {name=l96 sig_type=std_logic lab=ib}
T {27 uA source} 1860 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=M14 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -370 0 1 {name=l97 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1780 -400 0 0 {name=l98 sig_type=std_logic lab=vg}
C {lab_pin.sym} 1820 -430 0 1 {name=l99 sig_type=std_logic lab=n}
C {lab_pin.sym} 1820 -400 0 1 {name=l100 sig_type=std_logic lab=vg}
T {follower, 5 uA} 1860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=M15 l=2u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=l101 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1780 -200 0 0 {name=l102 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1820 -170 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l104 sig_type=std_logic lab=vss}
T {5 uA sink} 1860 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -400 0 0 {name=C2 w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 1 {name=l105 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2100 -370 0 1 {name=l106 sig_type=std_logic lab=n}
T {Miller across the shunt, 60 deg at ff_hot with the phase-advance caps on N2} 2140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=M30 l=1.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=l111 sig_type=std_logic lab=n}
C {lab_pin.sym} 1780 200 0 0 {name=l112 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1820 230 0 1 {name=l113 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1820 200 0 1 {name=l114 sig_type=std_logic lab=vss}
T {shunt cascode, same as Z sink cascode} 1860 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M16 l=1.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=l115 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1780 400 0 0 {name=l116 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1820 430 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 400 0 1 {name=l118 sig_type=std_logic lab=vss}
T {shunt, 22 uA standing} 1860 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M31 l=1.5u w=60u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l119 sig_type=std_logic lab=z}
C {lab_pin.sym} 2280 200 0 0 {name=l120 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2320 230 0 1 {name=l121 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2320 200 0 1 {name=l122 sig_type=std_logic lab=vss}
T {Z sink cascode, sets Rz} 2360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 400 0 0 {name=M17 l=1.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 370 0 1 {name=l123 sig_type=std_logic lab=mn}
C {lab_pin.sym} 2280 400 0 0 {name=l124 sig_type=std_logic lab=xn}
C {lab_pin.sym} 2320 430 0 1 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 400 0 1 {name=l126 sig_type=std_logic lab=vss}
T {Z sink, copy of shunt} 2360 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=M18 l=1u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -570 0 1 {name=l127 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2580 -600 0 0 {name=l128 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2620 -630 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 -600 0 1 {name=l130 sig_type=std_logic lab=pm}
T {mirror input, 1 um keeps the pm pole near 100 MHz} 2660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -400 0 0 {name=M32 l=1u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -370 0 1 {name=l131 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2580 -400 0 0 {name=l132 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2620 -430 0 1 {name=l133 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2620 -400 0 1 {name=l134 sig_type=std_logic lab=vcp}
T {input cascode} 2660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -600 0 0 {name=M19 l=1u w=25u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -570 0 1 {name=l135 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2880 -600 0 0 {name=l136 sig_type=std_logic lab=pm}
C {lab_pin.sym} 2920 -630 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2920 -600 0 1 {name=l138 sig_type=std_logic lab=pm}
T {sources the P current into Z, matches the input} 2960 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -400 0 0 {name=M33 l=1u w=50u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 -370 0 1 {name=l139 sig_type=std_logic lab=z}
C {lab_pin.sym} 2880 -400 0 0 {name=l140 sig_type=std_logic lab=vcp}
C {lab_pin.sym} 2920 -430 0 1 {name=l141 sig_type=std_logic lab=rp}
C {lab_pin.sym} 2920 -400 0 1 {name=l142 sig_type=std_logic lab=vcp}
T {output cascode, sets Rz} 2960 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -600 0 0 {name=M20 l=1u w=76u ng=19 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -570 0 1 {name=l143 sig_type=std_logic lab=w}
C {lab_pin.sym} 3180 -600 0 0 {name=l144 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3220 -630 0 1 {name=l145 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3220 -600 0 1 {name=l146 sig_type=std_logic lab=ib}
T {38 uA, covers the load at the top of the swing} 3260 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -400 0 0 {name=M21 l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -370 0 1 {name=l147 sig_type=std_logic lab=f}
C {lab_pin.sym} 3180 -400 0 0 {name=l148 sig_type=std_logic lab=z}
C {lab_pin.sym} 3220 -430 0 1 {name=l149 sig_type=std_logic lab=w}
C {lab_pin.sym} 3220 -400 0 1 {name=l150 sig_type=std_logic lab=z}
T {follower, 16 uA for the buffer bandwidth} 3260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=M22 l=2u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3220 -230 0 1 {name=l151 sig_type=std_logic lab=f}
C {lab_pin.sym} 3180 -200 0 0 {name=l152 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3220 -170 0 1 {name=l153 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 -200 0 1 {name=l154 sig_type=std_logic lab=vss}
T {24 uA fold sink} 3260 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -600 0 0 {name=M24 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 -570 0 1 {name=l155 sig_type=std_logic lab=g}
C {lab_pin.sym} 3580 -600 0 0 {name=l156 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3620 -630 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 -600 0 1 {name=l158 sig_type=std_logic lab=ib}
T {8 uA load} 3660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -200 0 0 {name=M23 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -230 0 1 {name=l159 sig_type=std_logic lab=g}
C {lab_pin.sym} 3580 -200 0 0 {name=l160 sig_type=std_logic lab=vcg}
C {lab_pin.sym} 3620 -170 0 1 {name=l161 sig_type=std_logic lab=f}
C {lab_pin.sym} 3620 -200 0 1 {name=l162 sig_type=std_logic lab=vss}
T {common gate, 8 uA keeps the fold pole high} 3660 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 200 0 0 {name=M25 l=0.5u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 170 0 1 {name=l167 sig_type=std_logic lab=w}
C {lab_pin.sym} 3580 200 0 0 {name=l168 sig_type=std_logic lab=g}
C {lab_pin.sym} 3620 230 0 1 {name=l169 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 200 0 1 {name=l170 sig_type=std_logic lab=vss}
T {W shunt, 25 uA, narrow so its gate keeps M23 saturated hot} 3660 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 -400 0 0 {name=C3 w=21u l=21u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 4200 -430 0 1 {name=l171 sig_type=std_logic lab=g}
C {lab_pin.sym} 4200 -370 0 1 {name=l172 sig_type=std_logic lab=wc}
T {Miller across the W shunt} 4240 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 -200 0 0 {name=R1 w=1u l=36u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 4200 -230 0 1 {name=l173 sig_type=std_logic lab=wc}
C {lab_pin.sym} 4200 -170 0 1 {name=l174 sig_type=std_logic lab=w}
T {9.6 kOhm, margin with both a light and a 2.5 pF load} 4240 -220 0 0 0.2 0.2 {}
