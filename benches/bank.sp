* hubiq_trimbank capacitance and switch time constant at 1 MHz
vdd vdd 0 {vdd}

* codes 0 and 31
v0 s0 0 dc 0.3 ac 1
r0 s0 t0 1k
x0 t0 0 vdd c00 c00 c00 c00 c00 hubiq_trimbank
rc00 c00 0 1k

v31 s31 0 dc 0.3 ac 1
r31 s31 t31 1k
x31 t31 0 vdd c31 c31 c31 c31 c31 hubiq_trimbank
rc31 c31 vdd 1k

* single bits
v1 s1 0 dc 0.3 ac 1
r1 s1 t1 1k
x1 t1 0 vdd h1 l1 l1 l1 l1 hubiq_trimbank
rh1 h1 vdd 1k
rl1 l1 0 1k

v2 s2 0 dc 0.3 ac 1
r2 s2 t2 1k
x2 t2 0 vdd l2 h2 l2 l2 l2 hubiq_trimbank
rh2 h2 vdd 1k
rl2 l2 0 1k

v4 s4 0 dc 0.3 ac 1
r4 s4 t4 1k
x4 t4 0 vdd l4 l4 h4 l4 l4 hubiq_trimbank
rh4 h4 vdd 1k
rl4 l4 0 1k

v8 s8 0 dc 0.3 ac 1
r8 s8 t8 1k
x8 t8 0 vdd l8 l8 l8 h8 l8 hubiq_trimbank
rh8 h8 vdd 1k
rl8 l8 0 1k

v16 s16 0 dc 0.3 ac 1
r16 s16 t16 1k
x16 t16 0 vdd l16 l16 l16 l16 h16 hubiq_trimbank
rh16 h16 vdd 1k
rl16 l16 0 1k

.control
set num_threads=1
op
let plate_min = v(x0.bot0)
foreach k 1 2 3 4
  if v(x0.bot$k) < plate_min
    let plate_min = v(x0.bot$k)
  end
end
echo "plate_off_min_v = $&plate_min"

ac lin 1 1meg 1meg
let w = 2*pi*1e6
let y0 = (v(s0) - v(t0)) / 1000 / v(t0)
let y31 = (v(s31) - v(t31)) / 1000 / v(t31)
let c0 = imag(y0) / w
let c31 = imag(y31) / w
let c0_pf = c0 * 1e12
let c31_pf = c31 * 1e12
let cu_pf = (c31 - c0) / 31 * 1e12
let ratio_31_0 = c31 / c0
echo "c0_pf = $&c0_pf"
echo "c31_pf = $&c31_pf"
echo "cu_pf = $&cu_pf"
echo "ratio_31_0 = $&ratio_31_0"
let rp0_mohm = 1 / real(y0) / 1e6
let rp31_mohm = 1 / real(y31) / 1e6
echo "rp0_mohm = $&rp0_mohm"
echo "rp31_mohm = $&rp31_mohm"

foreach k 1 2 4 8 16
  let dy = (v(s$k) - v(t$k)) / 1000 / v(t$k) - y0
  let cb = imag(dy) / w / $k * 1e12
  echo "code $k: c per unit $&cb pF"
end

* the on switch carries the bit current, so its plate moves by j w Ron C_bit times the top
let rc0 = mag(v(x1.bot0)) / mag(v(t1)) / w * 1e9
let rc1 = mag(v(x2.bot1)) / mag(v(t2)) / w * 1e9
let rc2 = mag(v(x4.bot2)) / mag(v(t4)) / w * 1e9
let rc3 = mag(v(x8.bot3)) / mag(v(t8)) / w * 1e9
let rc4 = mag(v(x16.bot4)) / mag(v(t16)) / w * 1e9
echo "ron_c per bit: $&rc0 $&rc1 $&rc2 $&rc3 $&rc4 ns"
let ron_c_ns = rc0
foreach rc rc1 rc2 rc3 rc4
  if $rc > ron_c_ns
    let ron_c_ns = $rc
  end
end
echo "ron_c_ns = $&ron_c_ns"
.endc
.end
