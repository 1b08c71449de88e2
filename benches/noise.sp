* Hubiq output noise 10 kHz to 1 MHz, low-pass mode (.noise on transistors)
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=1
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70 ac 1

.control
set num_threads=1
noise v(vout) vin dec 20 10k 1meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
setplot noise2
let vn_uv = 1e6 * onoise_total
echo "vn_uv = $&vn_uv"
.endc
.end
