* Hubiq supply rejection: vdd to vout at the nominal code, low-pass
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=1
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70 ac 0

* the ripple enters at the supply source, ahead of the package resistance
.control
set num_threads=1
op
alter @vsup[acmag] = 1
ac dec 20 1k 10meg
wrdata psrr_ac.txt v(vout)
.endc
.end
