* Hubiq test mode with the output held 60 mV above and then 60 mV below VCM
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=5u
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70

* a replica of R3 from vhold into N1 draws (vhold - VCM)/R3, which the loop returns through
* R3, so vout - VCM = VCM - vhold
vhold hold 0 0.64
xrhold hold xdut.n1 vss rppd w=5u l=427.2u m=1 b=0


* trapezoidal integration at a 20 ns step, as on the osc deck (benches/osc.sp gives how it compares
* with gear at 10 ns)
.option method=trap
.control
set num_threads=1
* with the output held high at ss_cold, source stepping fails and ngspice's fallback, a transient
* operating point at 100 ns steps for 10 us, stopped too; at 10 ns steps for up to 50 us it reaches
* the point (offset 61.8 mV, as before the clip change)
optran 1 0 1 10n 50u 0
op
let offset = v(vout) - v(vcm)
echo "hubiq_value offset_high $&offset"
tran 5n 90u 0 20n
wrdata osc_high.txt v(vout)
destroy all
alter vhold dc = 0.76
op
let offset = v(vout) - v(vcm)
echo "hubiq_value offset_low $&offset"
tran 5n 90u 0 20n
wrdata osc_low.txt v(vout)
.endc
.end
