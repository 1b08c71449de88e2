* Hubiq mode fixture: hubiq_ctrl's gate-level netlist drives the filter's switches and code
* reset and the tester's pins, through 1 kOhm with 1 ns edges; the bench adds the clock (clk_src)
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset+1n} {vdd})
vmode mode_src 0 {mode*vdd}
vten ten_src 0 pwl(0 0 {t_enter} 0 {t_enter+1n} {vdd} {t_leave} {vdd} {t_leave+1n} 0)
rrst rst_src rst_n 1k
rmode mode_src mode_in 1k
rten ten_src test_en_in 1k

* The 100 pF of decoupling beside hubiq_ctrl that the datasheet asks of the chip. With the package
* resistance alone ngspice's timestep collapses on a clock edge at ss_cold.
cdec vdd vss 100p

xctrl vdd vss clk rst_n code4 code3 code2 code1 code0 mode_in test_en_in s1 s2 s3 s4
+ trim4 trim3 trim2 trim1 trim0 hubiq_ctrl
xdut vdd vss vcm vin vout s1 s2 s3 s4 trim4 trim3 trim2 trim1 trim0 hubiq
