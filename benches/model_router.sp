* hubiq_router with its P and N pins and both ends of each switch held at VCM: switch
* resistances in low-pass and test mode, and the test-mode transconductor from w2
vdd vdd 0 {vdd}
vvcm vcm_src 0 0.70
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

xbias vdd 0 ib1 ib2 ib3 hubiq_bias
* the CDBAs' bias inputs
xload1 ib1 ib1 vdd ib1 sg13_lv_pmos w=20u l=1u ng=4 m=1
xload2 ib2 ib2 vdd ib2 sg13_lv_pmos w=20u l=1u ng=4 m=1

* low-pass mode (test=0): S1 and S3 on; test mode (test=1): S4 on and the transconductor enabled
.param test=0
vs1 s1d 0 {(1-test)*vdd}
vs2 s2d 0 0
vs3 s3d 0 {(1-test)*vdd}
vs4 s4d 0 {test*vdd}
rs1 s1d s1 1k
rs2 s2d s2 1k
rs3 s3d s3 1k
rs4 s4d s4 1k

vp1 p1 0 dc 0.70 ac 0
vp2 p2 0 dc 0.70 ac 0
vn2 n2 0 dc 0.70 ac 0
vr1s r1s 0 dc 0.70 ac 0
vr2bs r2bs 0 dc 0.70 ac 0
vr4bs r4bs 0 dc 0.70 ac 0
vw2 w2 0 dc 0.70 ac 0

xrouter vdd 0 vcm ib3 s1 s2 s3 s4 r1s r2bs r4bs w2 p1 p2 n2 hubiq_router

.control
set num_threads=1
alter vr1s ac = 1
ac dec 2 10k 100k
wrdata router_s1.txt i(vp1)
alter vr1s ac = 0
alter vr4bs ac = 1
ac dec 2 10k 100k
wrdata router_s3.txt i(vn2)
alter vr4bs ac = 0
alter vw2 ac = 1
ac dec 40 10k 10meg
wrdata router_w2_lowpass.txt i(vw2)
alter vw2 ac = 0

alterparam test=1
reset
alter vr4bs ac = 1
ac dec 2 10k 100k
wrdata router_s4.txt i(vp2)
alter vr4bs ac = 0
alter vw2 ac = 1
ac dec 40 10k 10meg
wrdata router_w2_test.txt i(vp2) i(vn2) i(vw2)
.endc
