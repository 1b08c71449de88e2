* Hubiq low-pass response and output offset at the nominal code
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=1
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70 ac 1

.control
set num_threads=1
op
let offset = v(vout) - v(vin)
echo "hubiq_value vout_offset $&offset"
ac dec 40 1k 100meg
wrdata lp_ac.txt v(vout)
.endc
.end
