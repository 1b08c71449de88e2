* hubiq_cdba bench fixture: supply, VCM, bias, the cell with its bank and the next stage
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vvcm vcm_src 0 0.70
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

xbias vdd 0 ib1 ib2 ib3 hubiq_bias
* ib3 into the router's limiter mirror
xmb3 ib3 ib3 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1

* the cell under test on its own ammeters for supply and VCM current
vidd vdd vddc 0
vicm vcm vcmc 0
xc vddc 0 vcmc ib1 p n z w hubiq_cdba

* Z on a trim bank at code 11, through an ammeter that also carries the Z stimulus
vzs z zb dc 0 ac 0
xbank zb 0 vdd bh bh bl bh bl hubiq_trimbank
rbh vdd bh 1k
rbl bl 0 1k

* W through an ammeter into R2 and the P input of the next stage, with the ADC and wiring
vwm w wl 0
xr2 wl pl 0 rppd w=5u l=213.6u m=1 b=0
cw wl 0 2.5p
xl vdd 0 vcm ib2 pl nl zl wl2 hubiq_cdba
xrl wl2 nl 0 rppd w=5u l=427.2u m=1 b=0
xbankl zl 0 vdd bh bh bl bh bl hubiq_trimbank
cwl wl2 0 2.5p
