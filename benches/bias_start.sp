* hubiq_bias start-up from a fast and a slow supply ramp
.param tramp=1u

* supply with a finite edge
vsup sup 0 pwl(0 0 {tramp} {vdd})
rsup sup vdd 10
csup vdd 0 10n

* block supply through its own ammeter
vblock vdd vdd_bias 0
xbias vdd_bias 0 ib1 ib2 ib3 hubiq_bias

* loads like the CDBA and router bias inputs (diode and mirror gates, CDBA wells on the gate)
vm1 ld1 ib1 0
xd1 ld1 ld1 vdd ld1 sg13_lv_pmos w=20u l=1u ng=4 m=1
xg1 0 ld1 vdd ld1 sg13_lv_pmos w=192u l=1u ng=38 m=1
vm2 ld2 ib2 0
xd2 ld2 ld2 vdd ld2 sg13_lv_pmos w=20u l=1u ng=4 m=1
xg2 0 ld2 vdd ld2 sg13_lv_pmos w=192u l=1u ng=38 m=1
vm3 ld3 ib3 0
xd3 ld3 ld3 vdd vdd sg13_lv_pmos w=20u l=4u ng=5 m=1
xg3 0 ld3 vdd vdd sg13_lv_pmos w=12u l=4u ng=3 m=1

.option seed=1
.options method=gear reltol=1e-4

.control
set num_threads=1
save v(vdd) v(ib1) v(ib3) i(vm1) i(vm3) i(vblock)

* fast ramp
tran 5n 60u
let ib = i(vm1)
let ifin = ib[length(ib)-1]
let vfin = v(vdd)[length(ib)-1]
meas tran t95 when v(vdd)=0.95*vfin rise=1
let late = time * (abs(ib - ifin) gt 0.05*abs(ifin))
let tout = vecmax(late)
let settle_fast = (tout - t95) * 1e6
if settle_fast < 0
  let settle_fast = 0
end
set settle_fast = $&settle_fast

* slow ramp
alterparam tramp=100u
reset
tran 20n 160u
let ib = i(vm1)
let ifin = ib[length(ib)-1]
let vfin = v(vdd)[length(ib)-1]
meas tran t95 when v(vdd)=0.95*vfin rise=1
let late = time * (abs(ib - ifin) gt 0.05*abs(ifin))
let tout = vecmax(late)
let settle_slow = (tout - t95) * 1e6
if settle_slow < 0
  let settle_slow = 0
end

let ib1_ua = ifin * 1e6
let ib3_ua = i(vm3)[length(ib)-1] * 1e6
let gm_ref_us = @n.xbias.xm1.nsg13_lv_nmos[gm] * 1e6
let vib1 = v(ib1)[length(ib)-1]
let vib3 = v(ib3)[length(ib)-1]
let ibias_block_ua = i(vblock)[length(ib)-1] * 1e6
let settle_fast = $settle_fast
let settle = settle_fast
if settle_slow > settle_fast
  let settle = settle_slow
end
echo "settle_fast_us = $&settle_fast"
echo "settle_slow_us = $&settle_slow"
echo "settle_us = $&settle"
echo "gm_ref_us = $&gm_ref_us"
echo "ib1_ua = $&ib1_ua"
echo "ib3_ua = $&ib3_ua"
echo "ibias_block_ua = $&ibias_block_ua"
echo "v_ib1_v = $&vib1"
echo "v_ib3_v = $&vib3"
.endc
.end
