* Hubiq low-pass response at all 32 trim codes
.include $ROOT/spice/hubiq.spice
.param code=11 mode=0 t_test=1
.include $ROOT/benches/pins.spice
.include $ROOT/benches/fixture.spice
vin vin_src 0 dc 0.70 ac 1
.csparam vsupply={vdd}

* every code needs its own operating point: gminsteps=0 in the configuration's options makes
* each point six times faster

.control
set num_threads=1
let code = 0
while code < 32
  let bit0 = floor(code/1) - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let d0 = bit0 * vsupply
  let d1 = bit1 * vsupply
  let d2 = bit2 * vsupply
  let d3 = bit3 * vsupply
  let d4 = bit4 * vsupply
  alter vt0 dc = d0
  alter vt1 dc = d1
  alter vt2 dc = d2
  alter vt3 dc = d3
  alter vt4 dc = d4
  ac dec 20 30k 5meg
  set file = codes_ac_{$&code}.txt
  wrdata $file v(vout)
  destroy
  let code = code + 1
end
.endc
.end
