* hubiq_rnet with every pin held at VCM: each resistor driven from its P or N end in turn
vvin vin 0 dc 0.70 ac 0
vw1 w1 0 dc 0.70 ac 0
vw2 w2 0 dc 0.70 ac 0
vp1 p1 0 dc 0.70 ac 0
vn1 n1 0 dc 0.70 ac 0
vp2 p2 0 dc 0.70 ac 0
vn2 n2 0 dc 0.70 ac 0
vr1s r1s 0 dc 0.70 ac 0
vr2bs r2bs 0 dc 0.70 ac 0
vr4bs r4bs 0 dc 0.70 ac 0
xrnet vin w1 w2 p1 n1 p2 n2 r1s r2bs r4bs 0 hubiq_rnet

.control
set num_threads=1
* driven end's own current, then the current that arrives at the far end
alter vr1s ac = 1
ac dec 2 10k 1meg
wrdata rnet_r1.txt i(vr1s) i(vvin)
alter vr1s ac = 0
alter vp2 ac = 1
ac dec 2 10k 1meg
wrdata rnet_r2.txt i(vp2) i(vw1)
alter vp2 ac = 0
alter vr2bs ac = 1
ac dec 2 10k 1meg
wrdata rnet_r2b.txt i(vr2bs) i(vvin)
alter vr2bs ac = 0
alter vn1 ac = 1
ac dec 2 10k 1meg
wrdata rnet_r3.txt i(vn1) i(vw2)
alter vn1 ac = 0
alter vn2 ac = 1
ac dec 2 10k 1meg
wrdata rnet_r4a.txt i(vn2) i(vw2)
alter vn2 ac = 0
alter vr4bs ac = 1
ac dec 2 10k 1meg
wrdata rnet_r4b.txt i(vr4bs) i(vw2)
.endc
