* Hubiq test mode: oscillation start from the enable edge, then f0 at the same code
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=5u
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70 ac 1

* Trapezoidal integration at a 20 ns step: f_osc, start time and swing as with gear at 10 ns
* (within 0.001%, 0.1% and 0.04% on this deck at tt and ss_cold), at half the time steps
.option method=trap
.control
set num_threads=1
tran 5n 90u 0 20n
wrdata osc_tran.txt v(vout)
ac dec 40 10k 10meg
wrdata osc_ac.txt v(vout)
.endc
.end
