* Both hubiq_cdba with the filter's resistors and banks at code 11, in low-pass mode, each on a
* bias of its own, with the loops from vout back to N1 and N2 opened for .noise
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vvcm vcm_src 0 0.70
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

* Each CDBA gets its own hubiq_bias, so the noise of a bias reaches its own CDBA only. The
* outputs that no CDBA takes go into a CDBA's bias input device or the router's.
xbias1 vdd 0 ib1 ix1 iy1 hubiq_bias
xbias2 vdd 0 ix2 ib2 iy2 hubiq_bias
xlx1 ix1 ix1 vdd ix1 sg13_lv_pmos w=20u l=1u ng=4 m=1
xlx2 ix2 ix2 vdd ix2 sg13_lv_pmos w=20u l=1u ng=4 m=1
xly1 iy1 iy1 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xly2 iy2 iy2 vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1

* integrators
xc1 vdd 0 vcm ib1 p1 n1 z1 w1 hubiq_cdba
xc2 vdd 0 vcm ib2 p2 n2 z2 w2 hubiq_cdba
xbank1 z1 0 vdd bh bh bl bh bl hubiq_trimbank
xbank2 z2 0 vdd bh bh bl bh bl hubiq_trimbank
rbh vdd bh 1k
rbl bl 0 1k

* input through 1 kOhm; S1 and S3 closed, S2 open
vin vin_src 0 dc 0.70 ac 1
rin vin_src vin 1k
xrnet vin w1 wret p1 n1 p2 n2 p1 r2bs n2 0 hubiq_rnet

* R3, R4a and R4b return to wret, which follows vout (w2) at DC through 1 kH and is held by
* 1 F above that. From 10 kHz up N1 and N2 then see their own resistors to AC ground, while
* the operating point stays the filter's own.
lret w2 wret 1k
cret wret 0 1

* vout's own load: a second copy of R3, R4a and R4b (with C4a and C4b) to wret, and the ADC
xrload wret wret w2 wret wret wret wret wret wret wret 0 hubiq_rnet
cadc w2 0 2p
