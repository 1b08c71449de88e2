* hubiq_cdba local loop gains
.param vcm=0.7

* supplies and bias
Vdd vdd 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 hubiq_bias
XMb3 ib3 ib3 vdd ib3 sg13_lv_pmos w=4u l=1u ng=1 m=1
Vcm0 vcm0 0 {vcm}
Rcm vcm0 vcm 1k
Ccm vcm 0 10p

* device under test in its filter loads (W sees 7.5 kOhm in all), the outer loop closed for DC only
Xc vdd 0 vcm ib1 p n z w hubiq_cdba
Vin vin0 0 {vcm}
Rsrc vin0 vin 1k
Rp vin p 11.25k
Cp p 0 0.3p
Lfb w fa 1e9
Cfb fa 0 1
Rn fa n 11.25k
Cn n 0 0.3p
XCz z 0 cap_cmim w=69.7u l=69.7u m=1
Rw w pl 22.5k
Cw w 0 2.5p
Xl vdd 0 vcm ib2 pl nl zl wl hubiq_cdba
Rnl wl nl 22.5k
XCzl zl 0 cap_cmim w=69.7u l=69.7u m=1
Cwl wl 0 2.5p

.control
set num_threads=1

* Middlebrook double injection at each probe pair of the cell:
* the 0 V source sits between driver (minus) and load (plus), the 0 A source feeds the driver side
* P loop
alter v.xc.vpl ac = 1
ac dec 50 1k 10g
let tv = -v(xc.xp)/v(xc.xpg)
set tvplot = $curplot
alter v.xc.vpl ac = 0
alter i.xc.ipl ac = 1
ac dec 50 1k 10g
let ti = -(1 + i(v.xc.vpl))/i(v.xc.vpl)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
alter i.xc.ipl ac = 0
let mt = mag(t)
let ph = cph(t)*180/pi
let k = 0
while mt[k] > 1
  let k = k + 1
end
let pk = ph[k] - 360*ceil(ph[k]/360)
let pm_p = 180 + pk
let ugf_p = frequency[k]
let t0_p = db(mt[0])
echo "pm_p_deg = $&pm_p"
echo "ugf_p_hz = $&ugf_p"
echo "t0_p_db = $&t0_p"
set pmp = $&pm_p

* N loop
alter v.xc.vnl ac = 1
ac dec 50 1k 10g
let tv = -v(xc.xn)/v(xc.xng)
set tvplot = $curplot
alter v.xc.vnl ac = 0
alter i.xc.inl ac = 1
ac dec 50 1k 10g
let ti = -(1 + i(v.xc.vnl))/i(v.xc.vnl)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
alter i.xc.inl ac = 0
let mt = mag(t)
let ph = cph(t)*180/pi
let k = 0
while mt[k] > 1
  let k = k + 1
end
let pk = ph[k] - 360*ceil(ph[k]/360)
let pm_n = 180 + pk
let ugf_n = frequency[k]
let t0_n = db(mt[0])
echo "pm_n_deg = $&pm_n"
echo "ugf_n_hz = $&ugf_n"
echo "t0_n_db = $&t0_n"
set pmn = $&pm_n

* W loop
alter v.xc.vwl ac = 1
ac dec 50 1k 10g
let tv = -v(xc.g)/v(xc.gw)
set tvplot = $curplot
alter v.xc.vwl ac = 0
alter i.xc.iwl ac = 1
ac dec 50 1k 10g
let ti = -(1 + i(v.xc.vwl))/i(v.xc.vwl)
let t = ({$tvplot}.tv*ti - 1)/({$tvplot}.tv + ti + 2)
alter i.xc.iwl ac = 0
let mt = mag(t)
let ph = cph(t)*180/pi
let k = 0
while mt[k] > 1
  let k = k + 1
end
let pk = ph[k] - 360*ceil(ph[k]/360)
let pm_w = 180 + pk
let ugf_w = frequency[k]
let t0_w = db(mt[0])
echo "pm_w_deg = $&pm_w"
echo "ugf_w_hz = $&ugf_w"
echo "t0_w_db = $&t0_w"

let pm = pm_w
if $pmp < pm
  let pm = $pmp
end
if $pmn < pm
  let pm = $pmn
end
echo "pm_deg = $&pm"
.endc
.end
