* Hubiq bench fixture: supply, VCM, switch enables, code pins, ADC load and the filter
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

* switch enables as hubiq_ctrl's output flops drive them, through 1 kOhm with 1 ns edges.
* Each deck sets mode (0 low-pass, 1 band-pass) and t_test, when test mode is entered (1 s for never):
* S1 to S3 open then, and S4 closes one 10 MHz clock later.
.param clk_period=100n
vs1 s1_src 0 pwl(0 {(1-mode)*vdd} {t_test} {(1-mode)*vdd} {t_test+1n} 0)
vs2 s2_src 0 pwl(0 {mode*vdd} {t_test} {mode*vdd} {t_test+1n} 0)
vs3 s3_src 0 pwl(0 {vdd} {t_test} {vdd} {t_test+1n} 0)
vs4 s4_src 0 pwl(0 0 {t_test+clk_period} 0 {t_test+clk_period+1n} {vdd})
rs1 s1_src s1 1k
rs2 s2_src s2 1k
rs3 s3_src s3 1k
rs4 s4_src s4 1k

* code pins through 1 kOhm
vt0 t0_src 0 {b0*vdd}
vt1 t1_src 0 {b1*vdd}
vt2 t2_src 0 {b2*vdd}
vt3 t3_src 0 {b3*vdd}
vt4 t4_src 0 {b4*vdd}
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k
rt4 t4_src trim4 1k

* ADC input
cadc vout 0 2p

xdut vdd vss vcm vin vout s1 s2 s3 s4 trim4 trim3 trim2 trim1 trim0 hubiq
