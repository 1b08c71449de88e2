* Hubiq idle supply current, low-pass mode, from a transient
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=1
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70

.control
set num_threads=1
tran 10n 20u
meas tran ivdd avg i(vsup) from=10u to=20u
meas tran ivcm avg i(vvcm) from=10u to=20u
let idd_ua = -1e6 * ivdd
let ivcm_ua = -1e6 * ivcm
let itotal_ua = idd_ua + ivcm_ua
echo "idd_ua = $&itotal_ua"
echo "ivdd_ua = $&idd_ua"
echo "ivcm_ua = $&ivcm_ua"
.endc
.end
