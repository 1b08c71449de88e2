* hubiq_router in test mode: currents into P2 and N2 for a 1 MHz tone at w2 of rising amplitude
vdd vdd 0 {vdd}
vvcm vcm_src 0 0.70
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

xbias vdd 0 ib1 ib2 ib3 hubiq_bias
* the CDBAs' bias inputs
xload1 ib1 ib1 vdd ib1 sg13_lv_pmos w=20u l=1u ng=4 m=1
xload2 ib2 ib2 vdd ib2 sg13_lv_pmos w=20u l=1u ng=4 m=1

* S4 on and the transconductor enabled from the start
vs4 s4d 0 {vdd}
vs0 s0d 0 0
rs1 s0d s1 1k
rs2 s0d s2 1k
rs3 s0d s3 1k
rs4 s4d s4 1k

vp1 p1 0 0.70
vp2 p2 0 0.70
vn2 n2 0 0.70
vr1s r1s 0 0.70
vr2bs r2bs 0 0.70
vr4bs r4bs 0 0.70

* w2 as CDBA2's output drives it: 5 mV peak, then 80 to 200 mV, each level 8 us of whole periods
bw2 w2s 0 v = 0.70 + (time < 10u ? 0.005 : time < 18u ? 0.08 : time < 26u ? 0.11 : time < 34u ? 0.14 : time < 42u ? 0.17 : 0.20) * sin(6.283185307e6 * time)
rw2 w2s w2 70

xrouter vdd 0 vcm ib3 s1 s2 s3 s4 r1s r2bs r4bs w2 p1 p2 n2 hubiq_router

.control
set num_threads=1
tran 2n 50u 0 4n
wrdata limiter_tran.txt v(w2) i(vp2) i(vn2)
.endc
