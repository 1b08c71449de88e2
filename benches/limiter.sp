* hubiq_router test-mode limiter

vdd vdd 0 {vdd}
vss vss 0 0

vcmsrc vcms 0 0.70
rcm vcms vcm 1k
ccm vcm 0 10p

* s4 on from 10 ns to 46 us, other enables low
vs4 s4d 0 pulse(0 {vdd} 10n 1n 1n 45.99u 100u)
rs4 s4d s4 1k
vs0 s0d 0 0
rs1 s0d s1 1k
rs2 s0d s2 1k
rs3 s0d s3 1k

xbias vdd vss ib1 ib2 ib3 hubiq_bias
xload1 ib1 ib1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1

* w2 rests at vcm, ramps over 0.40 to 1.00 V, then sits 0.1 V high with s4 low
vw2 w2s 0 pwl(0 0.70 4u 0.70 14u 1.00 34u 0.40 44u 0.70 46u 0.80 60u 0.80)
rw2 w2s w2 1k

* CDBA inputs held at 0.70 V, resistors as in the filter
vp1 p1 0 0.70
vp2 p2 0 0.70
vn2 n2 0 0.70
vm4 w2 w2m 0
xr4b w2m r4bs vss rppd w=1u l=103.27u m=1 b=0
xr1 p1 r1s vss rppd w=1u l=86.92u m=1 b=0
xr2b p2 r2bs vss rppd w=1u l=43.32u m=1 b=0

* rppd probe, 22.4 kOhm at tt, for the trimmed w0 C at this corner
vprobe probe 0 1
xrprobe probe 0 vss rppd w=1u l=86.92u m=1 b=0

xrouter vdd vss vcm ib3 s1 s2 s3 s4 r1s r2bs r4bs w2 p1 p2 n2 hubiq_router

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(w2) i(vp2) i(vm4) i(vprobe)
tran 5n 60u

* limiter current into p2 without the R4b current through S4, and all p2 current with s4 low
let ilim = i(vp2) - i(vm4)
meas tran i0 find ilim at=3.9u
meas tran ta when v(w2)=0.71 rise=1
meas tran tb when v(w2)=0.69 rise=1
meas tran tc when v(w2)=0.71 fall=1
meas tran td when v(w2)=0.69 fall=1
meas tran ia find ilim at=ta
meas tran ib find ilim at=tb
meas tran ic find ilim at=tc
meas tran id find ilim at=td
meas tran tp when v(w2)=0.95 rise=1
meas tran tn when v(w2)=0.45 fall=1
meas tran ip find ilim at=tp
meas tran in find ilim at=tn
meas tran tp15 when v(w2)=0.85 rise=1
meas tran tn15 when v(w2)=0.55 fall=1
meas tran ip15 find ilim at=tp15
meas tran in15 find ilim at=tn15
meas tran ikick integ ilim from=5n to=3.9u
meas tran ioff find i(vp2) at=59u
meas tran iprobe find i(vprobe) at=1u

let gm = ((ia - ib) + (ic - id)) / 0.04
let gm_us = 1e6 * gm
let gm_norm = gm / 62.8e-6
let gm_norm_trim = gm_norm * (-1 / iprobe) / 22.4k
let it = (ip - in) / 2
let it_ua = 1e6 * it
let vlin_mv = 1e3 * it / gm
let sat15_pct = 100 * (ip15 - in15) / (ip - in)
let asym_pct = 100 * (ip + in) / (ip - in)
let ioff_na = 1e9 * abs(ioff)
let ioffset_na = 1e9 * i0
let kick_fc = 1e15 * (ikick - i0 * (3.9u - 5n))
echo "gm_us = $&gm_us"
echo "gm_norm = $&gm_norm"
echo "gm_norm_trim = $&gm_norm_trim"
echo "it_ua = $&it_ua"
echo "vlin_mv = $&vlin_mv"
echo "sat15_pct = $&sat15_pct"
echo "asym_pct = $&asym_pct"
echo "ioffset_na = $&ioffset_na"
echo "kick_fc = $&kick_fc"
echo "ioff_na = $&ioff_na"
quit
.endc
.end
