* hubiq_router test-mode transconductor: gain and phase at 1 MHz, describing function, leakage when off

vdd vdd 0 {vdd}
vss vss 0 0

vcmsrc vcms 0 0.70
rcm vcms vcm 1k
ccm vcm 0 10p

* s4 on from 2 us to 56 us, other enables low
vs4 s4d 0 pwl(0 0 2u 0 2.001u {vdd} 56u {vdd} 56.001u 0)
rs4 s4d s4 1k
vs0 s0d 0 0
rs1 s0d s1 1k
rs2 s0d s2 1k
rs3 s0d s3 1k

xbias vdd vss ib1 ib2 ib3 hubiq_bias
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* w2: 1 MHz at 5 mV, then 100, 125, 150 and 175 mV peak for 8 us each, then 60 mV above VCM with
* no tone once s4 is low
.param t1=22u t2=30u t3=38u t4=46u t5=54u
bw2 w2s 0 v = time < t5 ? 0.70 + (time < t1 ? 0.005 : time < t2 ? 0.100 : time < t3 ? 0.125 : time < t4 ? 0.150 : 0.175) * sin(6.283185307e6 * time) : 0.76
rw2 w2s w2 100

* CDBA inputs held at 0.70 V, unit resistors on the switch pins
vp1 p1 0 0.70
vp2 p2 0 0.70
vn2 n2 0 0.70
vm4 w2 w2m 0
xr4b w2m r4bs vss rppd w=5u l=26.7u m=1 b=0
xr1 p1 r1s vss rppd w=5u l=26.7u m=1 b=0
xr2b p2 r2bs vss rppd w=5u l=26.7u m=1 b=0

* one unit of the filter's resistors, 1.40 kOhm at tt, for w0 C = 1/(sqrt(16 x 8) R_unit)
vprobe probe 0 1
xrprobe probe 0 vss rppd w=5u l=26.7u m=1 b=0

xrouter vdd vss vcm ib3 s1 s2 s3 s4 r1s r2bs r4bs w2 p1 p2 n2 hubiq_router

.control
set num_threads=1
tran 2n 90u

* current into CDBA2 (P less N), without the R4b current that S4 carries
let iout = i(vp2) - i(vm4) - i(vn2)
let s = sin(6.283185307e6 * time)
let c = cos(6.283185307e6 * time)
let is = iout * s
let ic = iout * c
let ws = v(w2) * s
let wc = v(w2) * c

* fundamentals over whole periods, the last 5 us of each tone
meas tran is1 integ is from=15u to=20u
meas tran ic1 integ ic from=15u to=20u
meas tran ws1 integ ws from=15u to=20u
meas tran wc1 integ wc from=15u to=20u
meas tran is100 integ is from=25u to=30u
meas tran ws100 integ ws from=25u to=30u
meas tran is125 integ is from=33u to=38u
meas tran ic125 integ ic from=33u to=38u
meas tran ws125 integ ws from=33u to=38u
meas tran wc125 integ wc from=33u to=38u
meas tran is150 integ is from=41u to=46u
meas tran ws150 integ ws from=41u to=46u
meas tran is175 integ is from=49u to=54u
meas tran ws175 integ ws from=49u to=54u
meas tran ioff_p avg i(vp2) from=80u to=90u
meas tran ioff_n avg i(vn2) from=80u to=90u
meas tran iprobe find i(vprobe) at=1u

let w0c = -iprobe / sqrt(128)
let y1 = (is1 + j(ic1)) / (ws1 + j(wc1))
let y2 = (is125 + j(ic125)) / (ws125 + j(wc125))
let gm_norm = real(y1) / w0c
let phase_deg = 180 / pi * atan(imag(y1) / real(y1))
let df_norm = real(y2) / w0c
let df100 = is100 / ws100 / w0c
let df150 = is150 / ws150 / w0c
let df175 = is175 / ws175 / w0c
let ioff_p2_na = 1e9 * abs(ioff_p)
let ioff_n2_na = 1e9 * abs(ioff_n)
echo "gm_norm = $&gm_norm"
echo "phase_deg = $&phase_deg"
echo "df_100mv_norm = $&df100"
echo "df_125mv_norm = $&df_norm"
echo "df_150mv_norm = $&df150"
echo "df_175mv_norm = $&df175"
echo "ioff_p2_na = $&ioff_p2_na"
echo "ioff_n2_na = $&ioff_n2_na"
quit
.endc
.end
