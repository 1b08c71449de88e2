* Hubiq low-pass response to a 50 mV input step
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=1
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 pwl(0 0.70 10u 0.70 10.001u 0.75)

.control
set num_threads=1
tran 5n 30u 0 10n
wrdata step_tran.txt v(vout)
.endc
.end
