* Hubiq band-pass response at the nominal code
.include $ROOT/spice/hubiq.spice
.param code=11 mode=1 t_test=1
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70 ac 1

.control
set num_threads=1
ac dec 40 1k 100meg
wrdata bp_ac.txt v(vout)
.endc
.end
