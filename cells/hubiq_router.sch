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
T {S2 carries R2b 9.8k, Ron 1% is 98 ohm, sized at 0.70 V ss_cold} 720 -700 0 0 0.2 0.2 {}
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
T {S3 carries R4b 26.6k, Ron 1% is 266 ohm, sized at 0.70 V ss_cold} 1420 -700 0 0 0.2 0.2 {}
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
T {S4 carries R4b 26.6k, Ron 1% is 266 ohm, sized at 0.70 V ss_cold} 2120 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -100 0 0 {name=MB1 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 -130 0 1 {name=l201 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -70 0 1 {name=l202 sig_type=std_logic lab=ib}
C {lab_pin.sym} -620 -100 0 0 {name=l203 sig_type=std_logic lab=ib}
C {lab_pin.sym} -580 -100 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {ib diode, 2 uA sunk by hubiq_bias} -510 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=MB2 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -130 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -70 0 1 {name=l206 sig_type=std_logic lab=ib}
C {lab_pin.sym} -120 -100 0 0 {name=l207 sig_type=std_logic lab=ib}
C {lab_pin.sym} -80 -100 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MB3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l210 sig_type=std_logic lab=ib}
C {lab_pin.sym} 380 -100 0 0 {name=l211 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 -100 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MB4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l213 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -70 0 1 {name=l214 sig_type=std_logic lab=ib}
C {lab_pin.sym} 880 -100 0 0 {name=l215 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 -100 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MB5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l217 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -70 0 1 {name=l218 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1380 -100 0 0 {name=l219 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1420 -100 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -100 0 0 {name=MA5 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -130 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 -70 0 1 {name=l222 sig_type=std_logic lab=nt}
C {lab_pin.sym} 1880 -100 0 0 {name=l223 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1920 -100 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {a fifth of ib into the amplifier tail} 1990 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MA6 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l225 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2420 -70 0 1 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -100 0 0 {name=l227 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2420 -100 0 1 {name=l228 sig_type=std_logic lab=vss}
T {tail diode} 2490 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -100 0 0 {name=MA7 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 -130 0 1 {name=l229 sig_type=std_logic lab=ta}
C {lab_pin.sym} 2920 -70 0 1 {name=l230 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 -100 0 0 {name=l231 sig_type=std_logic lab=nt}
C {lab_pin.sym} 2920 -100 0 1 {name=l232 sig_type=std_logic lab=vss}
T {amplifier tail, 0.4 uA} 2990 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=MA1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 270 0 1 {name=l233 sig_type=std_logic lab=da}
C {lab_pin.sym} -580 330 0 1 {name=l234 sig_type=std_logic lab=ta}
C {lab_pin.sym} -620 300 0 0 {name=l235 sig_type=std_logic lab=vr}
C {lab_pin.sym} -580 300 0 1 {name=l236 sig_type=std_logic lab=vss}
T {vr against vcm; vcm drives only a gate} -510 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=MA2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 270 0 1 {name=l237 sig_type=std_logic lab=pg}
C {lab_pin.sym} -80 330 0 1 {name=l238 sig_type=std_logic lab=ta}
C {lab_pin.sym} -120 300 0 0 {name=l239 sig_type=std_logic lab=vcm}
C {lab_pin.sym} -80 300 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MA3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l242 sig_type=std_logic lab=da}
C {lab_pin.sym} 380 300 0 0 {name=l243 sig_type=std_logic lab=da}
C {lab_pin.sym} 420 300 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {mirror load, short for the loop phase} 490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MA4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 330 0 1 {name=l246 sig_type=std_logic lab=pg}
C {lab_pin.sym} 880 300 0 0 {name=l247 sig_type=std_logic lab=da}
C {lab_pin.sym} 920 300 0 1 {name=l248 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1400 300 0 0 {name=CM w=18u l=18u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l249 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1400 330 0 1 {name=l250 sig_type=std_logic lab=vr}
T {Miller 0.49 pF across MX splits the pg and vr poles} 1490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 300 0 0 {name=MX l=2u w=20u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 330 0 1 {name=l252 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1880 300 0 0 {name=l253 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1920 300 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {carries vcm/RT = 10 uA, 20 fingers of 0.5 uA for the copies} 1990 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 300 0 0 {name=RT1 w=1u l=195u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2400 270 0 1 {name=l255 sig_type=std_logic lab=vr}
C {lab_pin.sym} 2400 330 0 1 {name=l256 sig_type=std_logic lab=vt}
T {RT = RT1 + RT2 = 70 kOhm, so the reference is V/R on an rppd} 2490 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2900 300 0 0 {name=RT2 w=1u l=77u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2900 270 0 1 {name=l257 sig_type=std_logic lab=vt}
C {lab_pin.sym} 2900 330 0 1 {name=l258 sig_type=std_logic lab=vss}
T {second piece of RT} 2990 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 700 0 0 {name=MV l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 670 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 730 0 1 {name=l260 sig_type=std_logic lab=vc}
C {lab_pin.sym} -620 700 0 0 {name=l261 sig_type=std_logic lab=pg}
C {lab_pin.sym} -580 700 0 1 {name=l262 sig_type=std_logic lab=vdd}
T {one unit of 2.5 uA for the cascode bias} -510 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 700 0 0 {name=MV1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 670 0 1 {name=l263 sig_type=std_logic lab=vc}
C {lab_pin.sym} -80 730 0 1 {name=l264 sig_type=std_logic lab=vm}
C {lab_pin.sym} -120 700 0 0 {name=l265 sig_type=std_logic lab=vc}
C {lab_pin.sym} -80 700 0 1 {name=l266 sig_type=std_logic lab=vss}
T {two diodes put vc near 2 V_GS} -10 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 700 0 0 {name=MV2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l267 sig_type=std_logic lab=vm}
C {lab_pin.sym} 420 730 0 1 {name=l268 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 700 0 0 {name=l269 sig_type=std_logic lab=vm}
C {lab_pin.sym} 420 700 0 1 {name=l270 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MT1 l=2u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l271 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 730 0 1 {name=l272 sig_type=std_logic lab=tl1}
C {lab_pin.sym} 880 700 0 0 {name=l273 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 700 0 1 {name=l274 sig_type=std_logic lab=vdd}
T {tail, 20 uA = 40 fingers of 0.5 uA} 990 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 700 0 0 {name=MT2 l=2u w=40u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l275 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 730 0 1 {name=l276 sig_type=std_logic lab=tl2}
C {lab_pin.sym} 1380 700 0 0 {name=l277 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 700 0 1 {name=l278 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 700 0 0 {name=MTS1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 670 0 1 {name=l279 sig_type=std_logic lab=tl1}
C {lab_pin.sym} 1920 730 0 1 {name=l280 sig_type=std_logic lab=src1}
C {lab_pin.sym} 1880 700 0 0 {name=l281 sig_type=std_logic lab=g4}
C {lab_pin.sym} 1920 700 0 1 {name=l282 sig_type=std_logic lab=vdd}
T {series enable} 1990 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=MTS2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l283 sig_type=std_logic lab=tl2}
C {lab_pin.sym} 2420 730 0 1 {name=l284 sig_type=std_logic lab=src2}
C {lab_pin.sym} 2380 700 0 0 {name=l285 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2420 700 0 1 {name=l286 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2900 700 0 0 {name=RS w=1u l=124u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2900 670 0 1 {name=l287 sig_type=std_logic lab=src1}
C {lab_pin.sym} 2900 730 0 1 {name=l288 sig_type=std_logic lab=src2}
T {Rs 31.7 kOhm sets the net gm near 0.39 w0 C, Q_test near -5} 2990 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -600 1100 0 0 {name=CC w=63u l=63u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} -600 1070 0 1 {name=l289 sig_type=std_logic lab=gin}
C {lab_pin.sym} -600 1130 0 1 {name=l290 sig_type=std_logic lab=w2}
T {CC 6.0 pF with RB 2.0 MOhm: gin follows vout less its own 13 kHz mean} -510 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 1100 0 0 {name=RB w=0.5u l=3930u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} -100 1070 0 1 {name=l291 sig_type=std_logic lab=gin}
C {lab_pin.sym} -100 1130 0 1 {name=l292 sig_type=std_logic lab=vb}
T {RB to vb, no DC path from vout} -10 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=M1A l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1070 0 1 {name=l293 sig_type=std_logic lab=src1}
C {lab_pin.sym} 420 1130 0 1 {name=l294 sig_type=std_logic lab=na}
C {lab_pin.sym} 380 1100 0 0 {name=l295 sig_type=std_logic lab=gin}
C {lab_pin.sym} 420 1100 0 1 {name=l296 sig_type=std_logic lab=src1}
T {M1A and M2A take 15 uA of each side into the clip path, M1B and M2B the other 5 uA} 490 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1100 0 0 {name=M1B l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1070 0 1 {name=l297 sig_type=std_logic lab=src1}
C {lab_pin.sym} 920 1130 0 1 {name=l298 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 880 1100 0 0 {name=l299 sig_type=std_logic lab=gin}
C {lab_pin.sym} 920 1100 0 1 {name=l300 sig_type=std_logic lab=src1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=M2A l=0.5u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1070 0 1 {name=l301 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1420 1130 0 1 {name=l302 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1380 1100 0 0 {name=l303 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1420 1100 0 1 {name=l304 sig_type=std_logic lab=src2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1100 0 0 {name=M2B l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 1 {name=l305 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1920 1130 0 1 {name=l306 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 1880 1100 0 0 {name=l307 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1920 1100 0 1 {name=l308 sig_type=std_logic lab=src2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1100 0 0 {name=MNA l=1u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1070 0 1 {name=l309 sig_type=std_logic lab=kaa}
C {lab_pin.sym} 2420 1130 0 1 {name=l310 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1100 0 0 {name=l311 sig_type=std_logic lab=na}
C {lab_pin.sym} 2420 1100 0 1 {name=l312 sig_type=std_logic lab=vss}
T {diode for M1A, through MNAC so its V_DS matches MKA} 2490 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1100 0 0 {name=MKA l=1u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1070 0 1 {name=l313 sig_type=std_logic lab=ka}
C {lab_pin.sym} 2920 1130 0 1 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1100 0 0 {name=l315 sig_type=std_logic lab=na}
C {lab_pin.sym} 2920 1100 0 1 {name=l316 sig_type=std_logic lab=vss}
T {takes M1A from M2A at nb, so nb holds no tail current} 2990 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 1500 0 0 {name=MCI l=4u w=8.01u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 1470 0 1 {name=l317 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 1530 0 1 {name=l318 sig_type=std_logic lab=nb}
C {lab_pin.sym} -620 1500 0 0 {name=l319 sig_type=std_logic lab=pg}
C {lab_pin.sym} -580 1500 0 1 {name=l320 sig_type=std_logic lab=vdd}
T {V/R part of I_c, 2.00 uA; the 4 um length halves the mismatch of the 2 um copy} -510 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1500 0 0 {name=MCB l=2u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1470 0 1 {name=l321 sig_type=std_logic lab=nb}
C {lab_pin.sym} -80 1530 0 1 {name=l322 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 1500 0 0 {name=l323 sig_type=std_logic lab=nb}
C {lab_pin.sym} -80 1500 0 1 {name=l324 sig_type=std_logic lab=vss}
T {nb diode cuts off below zero} -10 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=MKB l=2u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1470 0 1 {name=l325 sig_type=std_logic lab=nc}
C {lab_pin.sym} 420 1530 0 1 {name=l326 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1500 0 0 {name=l327 sig_type=std_logic lab=nb}
C {lab_pin.sym} 420 1500 0 1 {name=l328 sig_type=std_logic lab=vss}
T {copy of nb into nc} 490 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MC2 l=4u w=16.02u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l329 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1530 0 1 {name=l330 sig_type=std_logic lab=nc}
C {lab_pin.sym} 880 1500 0 0 {name=l331 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 1500 0 1 {name=l332 sig_type=std_logic lab=vdd}
T {V/R part of the upper clip, 2 x MCI} 990 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1500 0 0 {name=MCC l=2u w=6u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1470 0 1 {name=l333 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1420 1530 0 1 {name=l334 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1500 0 0 {name=l335 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1420 1500 0 1 {name=l336 sig_type=std_logic lab=vss}
T {nc diode carries 2 I_c - nb, cut off at zero} 1490 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1500 0 0 {name=ML1 l=2u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 1470 0 1 {name=l337 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 1920 1530 0 1 {name=l338 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 1500 0 0 {name=l339 sig_type=std_logic lab=nl1}
C {lab_pin.sym} 1920 1500 0 1 {name=l340 sig_type=std_logic lab=vss}
T {linear diode for M1B} 1990 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=ML2 l=2u w=5u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l341 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 2420 1530 0 1 {name=l342 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 1500 0 0 {name=l343 sig_type=std_logic lab=nl2}
C {lab_pin.sym} 2420 1500 0 1 {name=l344 sig_type=std_logic lab=vss}
T {linear diode for M2B} 2490 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 1500 0 0 {name=MOC l=2u w=8.44u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 1470 0 1 {name=l345 sig_type=std_logic lab=kp}
C {lab_pin.sym} 2920 1530 0 1 {name=l346 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 1500 0 0 {name=l347 sig_type=std_logic lab=nc}
C {lab_pin.sym} 2920 1500 0 1 {name=l348 sig_type=std_logic lab=vss}
T {clip part into p2, 1.41 x nc} 2990 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 1900 0 0 {name=MOL l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 1870 0 1 {name=l349 sig_type=std_logic lab=kp}
C {lab_pin.sym} -580 1930 0 1 {name=l350 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 1900 0 0 {name=l351 sig_type=std_logic lab=nl2}
C {lab_pin.sym} -580 1900 0 1 {name=l352 sig_type=std_logic lab=vss}
T {fold-back, 1.6 x M2B} -510 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 1900 0 0 {name=MO1 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 1870 0 1 {name=l353 sig_type=std_logic lab=kn}
C {lab_pin.sym} -80 1930 0 1 {name=l354 sig_type=std_logic lab=vss}
C {lab_pin.sym} -120 1900 0 0 {name=l355 sig_type=std_logic lab=nl1}
C {lab_pin.sym} -80 1900 0 1 {name=l356 sig_type=std_logic lab=vss}
T {fold-back, 1.6 x M1B into n2, so it subtracts in CDBA2} -10 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MKP l=1u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=l357 sig_type=std_logic lab=op}
C {lab_pin.sym} 420 1930 0 1 {name=l358 sig_type=std_logic lab=kp}
C {lab_pin.sym} 380 1900 0 0 {name=l359 sig_type=std_logic lab=vc}
C {lab_pin.sym} 420 1900 0 1 {name=l360 sig_type=std_logic lab=vss}
T {cascode; lv NMOS in weak inversion moves 20% per 0.4 V of V_DS} 490 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1900 0 0 {name=MKN l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 1 {name=l361 sig_type=std_logic lab=on}
C {lab_pin.sym} 920 1930 0 1 {name=l362 sig_type=std_logic lab=kn}
C {lab_pin.sym} 880 1900 0 0 {name=l363 sig_type=std_logic lab=vc}
C {lab_pin.sym} 920 1900 0 1 {name=l364 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1900 0 0 {name=MDP l=4u w=48u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 1870 0 1 {name=l365 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 1930 0 1 {name=l366 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1380 1900 0 0 {name=l367 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1420 1900 0 1 {name=l368 sig_type=std_logic lab=vdd}
T {DC of the p2 sinks, 12 uA} 1490 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 1900 0 0 {name=MDN l=4u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 1870 0 1 {name=l369 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1930 0 1 {name=l370 sig_type=std_logic lab=dn}
C {lab_pin.sym} 1880 1900 0 0 {name=l371 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1920 1900 0 1 {name=l372 sig_type=std_logic lab=vdd}
T {DC of the n2 sinks, 8 uA} 1990 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1900 0 0 {name=MDSP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 1 {name=l373 sig_type=std_logic lab=dp}
C {lab_pin.sym} 2420 1930 0 1 {name=l374 sig_type=std_logic lab=op}
C {lab_pin.sym} 2380 1900 0 0 {name=l375 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2420 1900 0 1 {name=l376 sig_type=std_logic lab=vdd}
T {series enable} 2490 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 1900 0 0 {name=MDSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2920 1870 0 1 {name=l377 sig_type=std_logic lab=dn}
C {lab_pin.sym} 2920 1930 0 1 {name=l378 sig_type=std_logic lab=on}
C {lab_pin.sym} 2880 1900 0 0 {name=l379 sig_type=std_logic lab=g4}
C {lab_pin.sym} 2920 1900 0 1 {name=l380 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 2300 0 0 {name=MSL l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 2270 0 1 {name=l381 sig_type=std_logic lab=op}
C {lab_pin.sym} -580 2330 0 1 {name=l382 sig_type=std_logic lab=p2}
C {lab_pin.sym} -620 2300 0 0 {name=l383 sig_type=std_logic lab=g4}
C {lab_pin.sym} -580 2300 0 1 {name=l384 sig_type=std_logic lab=vcm}
T {output switch, well at vcm, stops leakage into p2} -510 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2300 0 0 {name=MSN l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2270 0 1 {name=l385 sig_type=std_logic lab=on}
C {lab_pin.sym} -80 2330 0 1 {name=l386 sig_type=std_logic lab=n2}
C {lab_pin.sym} -120 2300 0 0 {name=l387 sig_type=std_logic lab=g4}
C {lab_pin.sym} -80 2300 0 1 {name=l388 sig_type=std_logic lab=vcm}
T {output switch into n2} -10 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 2700 0 0 {name=MKAC l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -580 2670 0 1 {name=l389 sig_type=std_logic lab=nb}
C {lab_pin.sym} -580 2730 0 1 {name=l390 sig_type=std_logic lab=ka}
C {lab_pin.sym} -620 2700 0 0 {name=l391 sig_type=std_logic lab=vk}
C {lab_pin.sym} -580 2700 0 1 {name=l392 sig_type=std_logic lab=vss}
T {cascode, MKA would lose a quarter of its signal to its g_ds as nb swings} -510 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 2700 0 0 {name=MVKP l=2u w=5u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 2670 0 1 {name=l393 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 2730 0 1 {name=l394 sig_type=std_logic lab=vk}
C {lab_pin.sym} -120 2700 0 0 {name=l395 sig_type=std_logic lab=pg}
C {lab_pin.sym} -80 2700 0 1 {name=l396 sig_type=std_logic lab=vdd}
T {2.5 uA through RK and MVK} -10 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2700 0 0 {name=MVK l=0.5u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2670 0 1 {name=l397 sig_type=std_logic lab=vkd}
C {lab_pin.sym} 420 2730 0 1 {name=l398 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2700 0 0 {name=l399 sig_type=std_logic lab=vkd}
C {lab_pin.sym} 420 2700 0 1 {name=l400 sig_type=std_logic lab=vss}
T {diode at the cascode's current density} 490 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 2700 0 0 {name=RK w=0.5u l=120u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 900 2670 0 1 {name=l900 sig_type=std_logic lab=vk}
C {lab_pin.sym} 900 2730 0 1 {name=l901 sig_type=std_logic lab=vkd}
T {RK 61 kOhm at 2.5 uA puts MKA and MNA at V_DS near 0.14 V at every corner} 990 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2700 0 0 {name=MNAC l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 2670 0 1 {name=l902 sig_type=std_logic lab=na}
C {lab_pin.sym} 1420 2730 0 1 {name=l903 sig_type=std_logic lab=kaa}
C {lab_pin.sym} 1380 2700 0 0 {name=l904 sig_type=std_logic lab=vk}
C {lab_pin.sym} 1420 2700 0 1 {name=l905 sig_type=std_logic lab=vss}
T {input side of the cascode, so MNA sees the V_DS of MKA} 1490 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 2700 0 0 {name=MVB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 2670 0 1 {name=l910 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 2730 0 1 {name=l911 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1880 2700 0 0 {name=l912 sig_type=std_logic lab=vr}
C {lab_pin.sym} 1920 2700 0 1 {name=l913 sig_type=std_logic lab=vss}
T {vb = vr - V_GS rises at ff_hot, where the pair's V_SG falls, and keeps M2A saturated} 1990 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 2700 0 0 {name=RVB w=0.5u l=200u m=1 b=0 model=rppd spiceprefix=X body=vss}
C {lab_pin.sym} 2400 2670 0 1 {name=l914 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2400 2730 0 1 {name=l915 sig_type=std_logic lab=vss}
T {follower load} 2490 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2900 2700 0 0 {name=CVB w=10u l=10u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2900 2670 0 1 {name=l916 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2900 2730 0 1 {name=l917 sig_type=std_logic lab=vss}
T {holds vb against the pair's gate charge} 2990 2680 0 0 0.2 0.2 {}
T {Test-mode transconductor from vout into p2 and n2, normalised to w0 C (63 uS at tt)
Small signal: clip part about 0.77, fold-back -0.34, net about 0.43 at tt against the test-mode damping of 0.19
Clip at nb and nc: I_c = 2.715 uA; MKA and MNA are cascoded so the clip path keeps its gain as nb swings
Settled swing 0.279 Vpp at tt, 0.261 at ss_cold and 0.231 at ff_hot} -600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 3100 0 0 {name=MPI l=4u w=5.64u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -580 3070 0 1 {name=l951 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 3130 0 1 {name=l952 sig_type=std_logic lab=nb}
C {lab_pin.sym} -620 3100 0 0 {name=l953 sig_type=std_logic lab=ib}
C {lab_pin.sym} -580 3100 0 1 {name=l954 sig_type=std_logic lab=vdd}
T {constant-gm part of I_c, 1.41 units of ib (0.56 uA): it rises hot and with low R, where the swing sags} -510 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3100 0 0 {name=MP2 l=4u w=11.28u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3070 0 1 {name=l955 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 3130 0 1 {name=l956 sig_type=std_logic lab=nc}
C {lab_pin.sym} 880 3100 0 0 {name=l957 sig_type=std_logic lab=ib}
C {lab_pin.sym} 920 3100 0 1 {name=l958 sig_type=std_logic lab=vdd}
T {constant-gm part of the upper clip, 2 x MPI} 990 3080 0 0 0.2 0.2 {}
