v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 20 0 0 {name=p2 lab=clk}
C {ipin.sym} -200 40 0 0 {name=p3 lab=clk_b}
C {opin.sym} -200 60 0 0 {name=p4 lab=q}
C {opin.sym} -200 80 0 0 {name=p5 lab=qb}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -200 120 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 200 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 -30 0 0 {name=l_NN1_d lab=store}
C {lab_pin.sym} 180 0 0 0 {name=l_NN1_g lab=clk}
C {lab_pin.sym} 220 30 0 0 {name=l_NN1_s lab=d}
C {lab_pin.sym} 220 0 0 0 {name=l_NN1_b lab=vss}
T {open for the whole rm_clk pulse, not at its edge: a d that the output bank changes during the pulse (upd_clk at the last RSS copy) is taken a cycle early, which the PVT and band searches cannot see, as they count over windows of many reference cycles} 180 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 -30 0 0 {name=l_NP1_d lab=store}
C {lab_pin.sym} 440 0 0 0 {name=l_NP1_g lab=clk_b}
C {lab_pin.sym} 480 30 0 0 {name=l_NP1_s lab=d}
C {lab_pin.sym} 480 0 0 0 {name=l_NP1_b lab=vdd}
T {on clock_b, so it opens and closes one inverter ahead of NN1; 2 fins because a high d must pull store up against the n feedback, which a 1-fin pass gate lost at slow-cold} 440 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 140 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 110 0 0 {name=l_NP2_d lab=qb}
C {lab_pin.sym} 180 140 0 0 {name=l_NP2_g lab=store}
C {lab_pin.sym} 220 170 0 0 {name=l_NP2_s lab=vdd}
C {lab_pin.sym} 220 140 0 0 {name=l_NP2_b lab=vdd}
T {storage inverter, 2 fins: qb carries the output inverter's 7 fins of gate} 180 185 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 140 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 110 0 0 {name=l_NN2_d lab=qb}
C {lab_pin.sym} 440 140 0 0 {name=l_NN2_g lab=store}
C {lab_pin.sym} 480 170 0 0 {name=l_NN2_s lab=vss}
C {lab_pin.sym} 480 140 0 0 {name=l_NN2_b lab=vss}
C {asap7/pfet.sym} 720 140 0 0 {name=NP3 model=pmos_lvt l=60n nfin=1}
C {lab_pin.sym} 740 110 0 0 {name=l_NP3_d lab=store}
C {lab_pin.sym} 700 140 0 0 {name=l_NP3_g lab=qb}
C {lab_pin.sym} 740 170 0 0 {name=l_NP3_s lab=vdd}
C {lab_pin.sym} 740 140 0 0 {name=l_NP3_b lab=vdd}
T {feedback, 1 fin at 60 nm: d through the open pass gate holds store at least 0.1 V past the storage inverter's trip point against it at every corner, yet 0.1 V off its rail it still carries some 300 times the closed pass gate's leakage at fast-hot, so the bit holds for as long as rm_clk stays away} 700 185 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 140 0 0 {name=NN3 model=nmos_lvt l=60n nfin=1}
C {lab_pin.sym} 1000 110 0 0 {name=l_NN3_d lab=store}
C {lab_pin.sym} 960 140 0 0 {name=l_NN3_g lab=qb}
C {lab_pin.sym} 1000 170 0 0 {name=l_NN3_s lab=vss}
C {lab_pin.sym} 1000 140 0 0 {name=l_NN3_b lab=vss}
T {as NP3} 960 185 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 280 0 0 {name=NP4 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 220 250 0 0 {name=l_NP4_d lab=q}
C {lab_pin.sym} 180 280 0 0 {name=l_NP4_g lab=qb}
C {lab_pin.sym} 220 310 0 0 {name=l_NP4_s lab=vdd}
C {lab_pin.sym} 220 280 0 0 {name=l_NP4_b lab=vdd}
T {output pull-up, 4 fins as in code_dff: the pvt lines carry the PVT leg switches of four stages and coarse3 about 1,472 bank fins} 180 325 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 280 0 0 {name=NN4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 250 0 0 {name=l_NN4_d lab=q}
C {lab_pin.sym} 440 280 0 0 {name=l_NN4_g lab=qb}
C {lab_pin.sym} 480 310 0 0 {name=l_NN4_s lab=vss}
C {lab_pin.sym} 480 280 0 0 {name=l_NN4_b lab=vss}
T {output pull-down, 3 fins to balance the 4-fin pull-up} 460 325 0 0 0.15 0.15 {}
