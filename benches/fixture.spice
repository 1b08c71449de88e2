* Hubiq bench fixture: the filter, its switch enables driven as hubiq_ctrl's output flops drive
* them, through 1 kOhm with 1 ns edges.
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

xdut vdd vss vcm vin vout s1 s2 s3 s4 code4 code3 code2 code1 code0 hubiq
