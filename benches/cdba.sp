* hubiq_cdba block figures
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

* P fed from vin, N closed from W for DC only
Vin vin0 0 {vcm}
Rsrc vin0 vin 1k
Rp vin pa 22.5k
Vpa pa p 0
Ip 0 pa dc 0 ac 0
Lfb wo fa 1e9
Cfb fa 0 1
Rn fa na 22.5k
Vna na n 0
In 0 na dc 0 ac 0

* Z: trim bank, AC short through an ammeter, test current
Vcz z zb 0
XCz zb 0 cap_cmim w=69.7u l=69.7u m=1
Vzm z zm 0 ac 0
Cbig zm 0 1
Iz 0 z dc 0 ac 0

* W: 11.25 kOhm into P of the next CDBA, with Rn 7.5 kOhm in all, ADC and wiring
Vwm w wo 0
Iw 0 wo dc 0 ac 0
Rw wo pl 11.25k
Cw wo 0 2.5p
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
* every PMOS in the cell is a DTMOS
let vsg = vector(18)
let vsg[0] = @n.xc.xm1.nsg13_lv_pmos[vgs]
let vsg[1] = @n.xc.xm2.nsg13_lv_pmos[vgs]
let vsg[2] = @n.xc.xm4.nsg13_lv_pmos[vgs]
let vsg[3] = @n.xc.xm26.nsg13_lv_pmos[vgs]
let vsg[4] = @n.xc.xm34.nsg13_lv_pmos[vgs]
let vsg[5] = @n.xc.xm35.nsg13_lv_pmos[vgs]
let vsg[6] = @n.xc.xm6.nsg13_lv_pmos[vgs]
let vsg[7] = @n.xc.xm8.nsg13_lv_pmos[vgs]
let vsg[8] = @n.xc.xm9.nsg13_lv_pmos[vgs]
let vsg[9] = @n.xc.xm13.nsg13_lv_pmos[vgs]
let vsg[10] = @n.xc.xm14.nsg13_lv_pmos[vgs]
let vsg[11] = @n.xc.xm18.nsg13_lv_pmos[vgs]
let vsg[12] = @n.xc.xm32.nsg13_lv_pmos[vgs]
let vsg[13] = @n.xc.xm19.nsg13_lv_pmos[vgs]
let vsg[14] = @n.xc.xm33.nsg13_lv_pmos[vgs]
let vsg[15] = @n.xc.xm20.nsg13_lv_pmos[vgs]
let vsg[16] = @n.xc.xm21.nsg13_lv_pmos[vgs]
let vsg[17] = @n.xc.xm24.nsg13_lv_pmos[vgs]
let vsg_max = vecmax(vsg)
let dtmos_w = 1e6*(@n.xc.xm1.nsg13_lv_pmos[w] + @n.xc.xm2.nsg13_lv_pmos[w] + @n.xc.xm4.nsg13_lv_pmos[w] + @n.xc.xm26.nsg13_lv_pmos[w] + @n.xc.xm34.nsg13_lv_pmos[w] + @n.xc.xm35.nsg13_lv_pmos[w] + @n.xc.xm6.nsg13_lv_pmos[w] + @n.xc.xm8.nsg13_lv_pmos[w] + @n.xc.xm9.nsg13_lv_pmos[w])
let dtmos_w = dtmos_w + 1e6*(@n.xc.xm13.nsg13_lv_pmos[w] + @n.xc.xm14.nsg13_lv_pmos[w] + @n.xc.xm18.nsg13_lv_pmos[w] + @n.xc.xm32.nsg13_lv_pmos[w] + @n.xc.xm19.nsg13_lv_pmos[w] + @n.xc.xm33.nsg13_lv_pmos[w] + @n.xc.xm20.nsg13_lv_pmos[w] + @n.xc.xm21.nsg13_lv_pmos[w] + @n.xc.xm24.nsg13_lv_pmos[w])
echo "vsg_max_v = $&vsg_max"
echo "dtmos_w_um = $&dtmos_w"
let vsink = v(xc.mn)
let vz = v(z)
let vw = v(w)
let vp = v(p)
echo "rest levels in V: p $&vp, z $&vz, w $&vw, Z sink cascode source $&vsink"

* P input
alter ip ac = 1
ac dec 2 10k 1meg
let zp = v(p)/i(vpa)
let bp = i(vzm)/i(vpa)
let zin_p = mag(zp[4])
let beta_p = real(bp[0])
alter ip ac = 0
echo "zin_p_ohm = $&zin_p"
echo "beta_p = $&beta_p"
set zinp = $&zin_p

* N input
alter in ac = 1
ac dec 2 10k 1meg
let zn = v(n)/i(vna)
let bn = -i(vzm)/i(vna)
let zin_n = mag(zn[4])
let beta_n = real(bn[0])
alter in ac = 0
echo "zin_n_ohm = $&zin_n"
echo "beta_n = $&beta_n"
set zinn = $&zin_n
let zin = $zinp
if $zinn > $zinp
  let zin = $zinn
end
echo "zin_ohm = $&zin"

* Z admittance with the AC short lifted
alter cbig = 1e-18
alter iz ac = 1
ac dec 2 10k 1meg
let yz = (1 - i(vcz) - i(vzm))/v(z)
let rz = 1e-6/real(yz[0])
let cz = imag(yz[4])/(2*pi*1e6)*1e12
echo "rz_mohm = $&rz"
echo "cz_pf = $&cz"
alter iz ac = 0
alter cbig = 1

* W follower gain and output impedance
alter vzm ac = 1
ac dec 2 10k 1meg
let az = v(w)/v(z)
let alpha = real(az[0])
echo "alpha = $&alpha"
alter vzm ac = 0
alter iw ac = 1
ac dec 2 10k 1meg
let zwv = v(w)/i(vwm)
let zw = mag(zwv[4])
echo "zw_ohm = $&zw"
.endc
.end
