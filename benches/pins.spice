* Hubiq bench pins: supply, VCM, input, code pins and the ADC load
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* supply through its package resistance
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vgnd vss 0 0

* VCM from a reference with 1 kOhm output resistance and its decoupling
vvcm vcm_src 0 0.70
rvcm vcm_src vcm 1k
cvcm vcm 0 10p

* input through 1 kOhm
rin vin_src vin 1k

* code pins through 1 kOhm
vt0 t0_src 0 {b0*vdd}
vt1 t1_src 0 {b1*vdd}
vt2 t2_src 0 {b2*vdd}
vt3 t3_src 0 {b3*vdd}
vt4 t4_src 0 {b4*vdd}
rt0 t0_src code0 1k
rt1 t1_src code1 1k
rt2 t2_src code2 1k
rt3 t3_src code3 1k
rt4 t4_src code4 1k

* ADC input
cadc vout 0 2p
