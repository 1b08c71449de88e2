* Hubiq test mode: oscillation start from the enable edge, then f0 at the same code
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=5u
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70 ac 1

* Trapezoidal integration at a 20 ns step, at half the time steps of gear at 10 ns: against gear
* at 10 ns, f_osc within 0.001% and swing within 0.05% at every corner and sample of the osc bench;
* start time within 0.1% at tt and ss_cold and within 1% on most samples, but 3.80 against 3.38 us
* and 5.76 against 5.33 us on two tt samples, since the start grows from a small kick
.option method=trap
.control
set num_threads=1
tran 5n 90u 0 20n
wrdata osc_tran.txt v(vout)
ac dec 40 10k 10meg
wrdata osc_ac.txt v(vout)
.endc
.end
