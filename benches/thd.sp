* Hubiq THD at 100 kHz, 200 mVpp at the low-pass output
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=1
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70 sin(0.70 0.1 100k 0 0 0)

.control
set num_threads=1
tran 5n 90u 0 10n
wrdata thd_tran.txt v(vout) v(xdut.z1) v(xdut.z2)
.endc
.end
