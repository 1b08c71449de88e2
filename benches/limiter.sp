* hubiq_router test-mode transconductor: gain and phase at 1 MHz, describing function, leakage when off

vdd vdd 0 {vdd}
vss vss 0 0

vcmsrc vcms 0 0.70
rcm vcms vcm 1k
ccm vcm 0 10p

* s4 on from 2 us to 40 us, other enables low
vs4 s4d 0 pwl(0 0 2u 0 2.001u {vdd} 40u {vdd} 40.001u 0)
rs4 s4d s4 1k
vs0 s0d 0 0
rs1 s0d s1 1k
rs2 s0d s2 1k
rs3 s0d s3 1k

xbias vdd vss ib1 ib2 ib3 hubiq_bias
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* w2: 1 MHz at 5 mV, then 125 mV peak, then 60 mV above VCM with no tone once s4 is low
bw2 w2s 0 v = time < 40u ? 0.70 + (time < 22u ? 0.005 : 0.125) * sin(6.283185307e6 * time) : 0.76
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
tran 2n 80u

* current into CDBA2 (P less N), without the R4b current that S4 carries
let iout = i(vp2) - i(vm4) - i(vn2)
let s = sin(6.283185307e6 * time)
let c = cos(6.283185307e6 * time)
let is = iout * s
let ic = iout * c
let ws = v(w2) * s
let wc = v(w2) * c

* fundamentals over whole periods, small tone from 15 us and large tone from 35 us
meas tran is1 integ is from=15u to=20u
meas tran ic1 integ ic from=15u to=20u
meas tran ws1 integ ws from=15u to=20u
meas tran wc1 integ wc from=15u to=20u
meas tran is2 integ is from=35u to=40u
meas tran ic2 integ ic from=35u to=40u
meas tran ws2 integ ws from=35u to=40u
meas tran wc2 integ wc from=35u to=40u
meas tran ioff_p avg i(vp2) from=70u to=80u
meas tran ioff_n avg i(vn2) from=70u to=80u
meas tran iprobe find i(vprobe) at=1u

let w0c = -iprobe / sqrt(128)
let y1 = (is1 + j(ic1)) / (ws1 + j(wc1))
let y2 = (is2 + j(ic2)) / (ws2 + j(wc2))
let gm_norm = real(y1) / w0c
let phase_deg = 180 / pi * atan(imag(y1) / real(y1))
let df_norm = real(y2) / w0c
let ioff_p2_na = 1e9 * abs(ioff_p)
let ioff_n2_na = 1e9 * abs(ioff_n)
echo "gm_norm = $&gm_norm"
echo "phase_deg = $&phase_deg"
echo "df_125mv_norm = $&df_norm"
echo "ioff_p2_na = $&ioff_p2_na"
echo "ioff_n2_na = $&ioff_n2_na"
quit
.endc
.end
