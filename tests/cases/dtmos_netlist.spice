* two-level netlist with DTMOS and plain PMOS, for the bulk bench's device search
.subckt leaf vdd vss a y
XM1 y a vdd a sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM2 y a vss vss sg13_lv_nmos w=1u l=0.5u ng=1 m=1
XM3 y a vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 m=1
XM4 g2 g2 y
+ g2 sg13_lv_pmos w=4u l=1u ng=1 m=1
.ends
.subckt top vdd vss in out
x1 vdd vss in mid leaf
x2 vdd vss mid out leaf
.ends
