* Hubiq test mode with the output held 60 mV above VCM: start from the enable edge, then f0
.include $ROOT/spice/hubiq.spice
.param code=11
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70 ac 1
vmode mode_src 0 0
vten ten_src 0 pwl(0 0 5u 0 5.001u {vdd})

* 2.7 uA into Z1 from the supply, which the loop returns through R3 (22.4 kOhm) as 60 mV at vout
xroff vdd xdut.z1 vss rppd w=0.5u l=593u m=1 b=0

.control
set num_threads=1
tran 5n 90u 0 10n
wrdata osc_tran.txt v(vout)
alter vten pwl = [ 0 0 1 0 ]
ac dec 40 10k 10meg
wrdata osc_ac.txt v(vout)
.endc
.end
