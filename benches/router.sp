* Hubiq router switch resistance, in the filter at its own operating point
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=1
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.71

.control
set num_threads=1

* each mode settles in a transient, whose last point gives the switch's gds and ids
* low-pass: S1 carries R1, S3 carries R4b
tran 10n 20u
let ron1 = 1/@n.xdut.xrouter.xms1.nsg13_lv_pmos[gds]
let ron3 = 1/@n.xdut.xrouter.xms3.nsg13_lv_pmos[gds]
let r1 = (v(vin) - v(xdut.r1s)) / abs(@n.xdut.xrouter.xms1.nsg13_lv_pmos[ids])
let r4b = (v(vout) - v(xdut.r4bs)) / abs(@n.xdut.xrouter.xms3.nsg13_lv_pmos[ids])
echo "hubiq_value ron_s1 $&ron1"
echo "hubiq_value ron_s3 $&ron3"
let r1_end = r1[length(r1)-1]
echo "hubiq_value r1 $&r1_end"
let r4b_end = r4b[length(r4b)-1]
echo "hubiq_value r4b $&r4b_end"

* band-pass: S2 carries R2b
alterparam mode=1
reset
tran 10n 20u
let ron2 = 1/@n.xdut.xrouter.xms2.nsg13_lv_pmos[gds]
let r2b = (v(vin) - v(xdut.r2bs)) / abs(@n.xdut.xrouter.xms2.nsg13_lv_pmos[ids])
echo "hubiq_value ron_s2 $&ron2"
let r2b_end = r2b[length(r2b)-1]
echo "hubiq_value r2b $&r2b_end"

* test: S4 carries R4b to P2
alterparam mode=0
alterparam t_test=10n
reset
tran 10n 20u
let ron4 = 1/@n.xdut.xrouter.xms4.nsg13_lv_pmos[gds]
echo "hubiq_value ron_s4 $&ron4"
.endc
.end
