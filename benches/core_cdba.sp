* hubiq_cdba supply current, extracted core in the cdba bench's fixture
.param vcm=0.7

* supplies and bias
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
xbias vdd 0 ib1 ib2 ib3 hubiq_bias
XMb3 ib3 ib3 vdd ib3 sg13_lv_pmos w=4u l=1u ng=1 m=1
Vcm0 vcm0 0 {vcm}
Rcm vcm0 vcm 1k
Ccm vcm 0 10p

* device under test
Vcmm vcm vcmd 0
Xc vddc 0 vcmd ib1 p n z w hubiq_cdba

* P fed from vin, N closed from W
Vin vin0 0 {vcm}
Rsrc vin0 vin 1k
Rp vin p 22.5k
Rn w n 22.5k

* Z: trim bank, its level set by the loop through W and Rn
XCz z 0 cap_cmim w=69.7u l=69.7u m=1

* W: 11.25 kOhm into P of the next CDBA, with its wiring
Rw w pl 11.25k
Cw w 0 2.5p
Xl vdd 0 vcm ib2 pl nl zl wl hubiq_cdba
Rnl wl nl 22.5k
XCzl zl 0 cap_cmim w=69.7u l=69.7u m=1
Cwl wl 0 2.5p

.control
set num_threads=1
op
let idd = -i(vddc)*1e6
let ivcm = i(vcmm)*1e6
echo "idd_ua = $&idd"
echo "ivcm_ua = $&ivcm"
.endc
.end
