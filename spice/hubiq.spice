* Hubiq top level (hand-written): two DTMOS CDBAs, bias, trim banks, resistor network, router
* s1 to s4 and trim come from hubiq_ctrl's output flops

.subckt hubiq vdd vss vcm vin vout s1 s2 s3 s4 trim4 trim3 trim2 trim1 trim0

* bias
xbias vdd vss ib1 ib2 ib3 hubiq_bias

* integrators
xcdba1 vdd vss vcm ib1 p1 n1 z1 w1 hubiq_cdba
xcdba2 vdd vss vcm ib2 p2 n2 z2 vout hubiq_cdba
xbank1 z1 vss vdd trim0 trim1 trim2 trim3 trim4 hubiq_trimbank
xbank2 z2 vss vdd trim0 trim1 trim2 trim3 trim4 hubiq_trimbank

* resistors and switches
xrnet vin w1 vout p1 n1 p2 n2 r1s r2bs r4bs vss hubiq_rnet
xrouter vdd vss vcm ib3 s1 s2 s3 s4 r1s r2bs r4bs vout p1 p2 n2 hubiq_router

* estimated loads of the wires between blocks, which LVS never sees; the wiring inside
* hubiq_cdba comes with its extracted netlist
cw_p1 p1 vss 30f
cw_n1 n1 vss 30f
cw_p2 p2 vss 40f
cw_n2 n2 vss 30f
cw_z1 z1 vss 40f
cw_z2 z2 vss 40f
cw_w1 w1 vss 40f
cw_vout vout vss 60f
cw_ib1 ib1 vss 20f
cw_ib2 ib2 vss 20f
cw_ib3 ib3 vss 20f
cw_vcm vcm vss 50f
.ends hubiq
