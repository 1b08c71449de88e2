* Hubiq router switch resistance, in the filter at its own operating point
.include $ROOT/spice/hubiq.spice
.param code=11
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.75
vmode mode_src 0 0
vten ten_src 0 0
.csparam vsupply={vdd}

.control
set num_threads=1

* low-pass: S1 carries R1, S3 carries R4b
op
let ron1 = 1/@n.xdut.xrouter.xms1.nsg13_lv_pmos[gds]
let ron3 = 1/@n.xdut.xrouter.xms3.nsg13_lv_pmos[gds]
let r1 = (v(vin) - v(xdut.r1s)) / abs(@n.xdut.xrouter.xms1.nsg13_lv_pmos[ids])
let r4b = (v(vout) - v(xdut.r4bs)) / abs(@n.xdut.xrouter.xms3.nsg13_lv_pmos[ids])

* band-pass: S2 carries R2b
alter vmode dc = $&vsupply
op
let ron2 = 1/@n.xdut.xrouter.xms2.nsg13_lv_pmos[gds]
let r2b = (v(vin) - v(xdut.r2bs)) / abs(@n.xdut.xrouter.xms2.nsg13_lv_pmos[ids])

* test: S4 carries R4b to P2
alter vmode dc = 0
alter vten dc = $&vsupply
op
let ron4 = 1/@n.xdut.xrouter.xms4.nsg13_lv_pmos[gds]

let pct1 = 100 * ron1 / r1
let pct2 = 100 * ron2 / r2b
let pct3 = 100 * ron3 / r4b
let pct4 = 100 * ron4 / r4b
let worst = pct1
if pct2 > worst
  let worst = pct2
end
if pct3 > worst
  let worst = pct3
end
if pct4 > worst
  let worst = pct4
end
echo "ron_s1_ohm = $&ron1"
echo "ron_s2_ohm = $&ron2"
echo "ron_s3_ohm = $&ron3"
echo "ron_s4_ohm = $&ron4"
echo "r1_ohm = $&r1"
echo "r2b_ohm = $&r2b"
echo "r4b_ohm = $&r4b"
echo "ron_pct = $&worst"
.endc
.end
