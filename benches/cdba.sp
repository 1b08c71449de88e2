* hubiq_cdba between the filter's resistors, Z on a trim bank, W into the next stage
.include $ROOT/benches/cdba_fixture.spice

* P from a 1 kOhm source through R1, N from W through R3, each with an AC stimulus in series
vin vin_src 0 dc 0.70 ac 0
rin vin_src vin 1k
xr1 vin pa 0 rppd w=5u l=400.5u m=1 b=0
vip pa p 0
vns w wn dc 0 ac 0
xr3 wn na 0 rppd w=5u l=427.2u m=1 b=0
vin_n na n 0

.control
set num_threads=1
op
let idd = i(vidd)*1e6
let ivcm = i(vicm)*1e6
echo "idd_ua = $&idd"
echo "ivcm_ua = $&ivcm"
let vz = v(z)
let vw = v(w)
let vp = v(p)
echo "rest levels in V: p $&vp, z $&vz, w $&vw"

* three independent stimuli: at P, at N and at Z, then the supply
alter vin ac = 1
ac dec 10 10k 10meg
wrdata cdba_p.txt v(p) v(n) v(z) v(w) i(vip) i(vin_n) i(vzs) i(vwm) i(vns)
alter vin ac = 0
alter vns ac = 1
ac dec 10 10k 10meg
wrdata cdba_n.txt v(p) v(n) v(z) v(w) i(vip) i(vin_n) i(vzs) i(vwm) i(vns)
alter vns ac = 0
alter vzs ac = 1
ac dec 10 10k 10meg
wrdata cdba_z.txt v(p) v(n) v(z) v(w) i(vip) i(vin_n) i(vzs) i(vwm) i(vns)

* supply ripple, for the current that vdd drives into Z
alter vzs ac = 0
alter @vsup[acmag] = 1
ac dec 10 10k 10meg
wrdata cdba_vdd.txt v(p) v(n) v(z) v(w) i(vip) i(vin_n) i(vzs) i(vwm) i(vns)
.endc
.end
