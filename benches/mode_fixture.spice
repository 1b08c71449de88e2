* Hubiq mode fixture: hubiq_ctrl's gate-level netlist drives the filter's switches and code.
* The bench adds the tester's clock, rst_n and test_en_in (clk_src, rst_src, ten_src through 1 kOhm).
vmode mode_src 0 {mode*vdd}
rmode mode_src mode_in 1k

* The 100 pF of decoupling beside hubiq_ctrl that the datasheet asks of the chip. With the package
* resistance alone ngspice's timestep collapses on a clock edge at ss_cold.
cdec vdd vss 100p

xctrl vdd vss clk rst_n code4 code3 code2 code1 code0 mode_in test_en_in s1 s2 s3 s4
+ trim4 trim3 trim2 trim1 trim0 hubiq_ctrl
xdut vdd vss vcm vin vout s1 s2 s3 s4 trim4 trim3 trim2 trim1 trim0 hubiq
