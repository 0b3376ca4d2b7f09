v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=d}
C {ipin.sym} -200 20 0 0 {name=p2 lab=clk}
C {opin.sym} -200 40 0 0 {name=p3 lab=q}
C {opin.sym} -200 60 0 0 {name=p4 lab=qb}
C {iopin.sym} -200 80 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 100 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 200 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 -30 0 0 {name=l_NP1_d lab=x1}
C {lab_pin.sym} 180 0 0 0 {name=l_NP1_g lab=d}
C {lab_pin.sym} 220 30 0 0 {name=l_NP1_s lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l_NP1_b lab=vdd}
T {input stack of two, 3 fins each so a follows d within half a slow 4.5 GHz cycle} 180 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 -30 0 0 {name=l_NP2_d lab=a}
C {lab_pin.sym} 440 0 0 0 {name=l_NP2_g lab=clk}
C {lab_pin.sym} 480 30 0 0 {name=l_NP2_s lab=x1}
C {lab_pin.sym} 480 0 0 0 {name=l_NP2_b lab=vdd}
T {clocked half of the input stack, matched to NP1} 440 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l_NN1_d lab=a}
C {lab_pin.sym} 700 0 0 0 {name=l_NN1_g lab=d}
C {lab_pin.sym} 740 30 0 0 {name=l_NN1_s lab=vss}
C {lab_pin.sym} 740 0 0 0 {name=l_NN1_b lab=vss}
T {pulls a low alone, 2 fins balance the 3-fin p stack} 700 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 980 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 -30 0 0 {name=l_NP3_d lab=b}
C {lab_pin.sym} 960 0 0 0 {name=l_NP3_g lab=clk}
C {lab_pin.sym} 1000 30 0 0 {name=l_NP3_s lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l_NP3_b lab=vdd}
T {precharge of b, has the whole low half cycle} 960 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1260 -30 0 0 {name=l_NN2_d lab=b}
C {lab_pin.sym} 1220 0 0 0 {name=l_NN2_g lab=a}
C {lab_pin.sym} 1260 30 0 0 {name=l_NN2_s lab=y}
C {lab_pin.sym} 1260 0 0 0 {name=l_NN2_b lab=vss}
T {4-fin evaluate stack so b falls before the qb pull-down conducts (glitch on q under 20 mV slow)} 1220 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 0 0 0 {name=NN3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1520 -30 0 0 {name=l_NN3_d lab=y}
C {lab_pin.sym} 1480 0 0 0 {name=l_NN3_g lab=clk}
C {lab_pin.sym} 1520 30 0 0 {name=l_NN3_s lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l_NN3_b lab=vss}
T {clocked foot of the evaluate stack, matched to NN2} 1480 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 140 0 0 {name=NP4 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 110 0 0 {name=l_NP4_d lab=qb}
C {lab_pin.sym} 180 140 0 0 {name=l_NP4_g lab=b}
C {lab_pin.sym} 220 170 0 0 {name=l_NP4_s lab=vdd}
C {lab_pin.sym} 220 140 0 0 {name=l_NP4_b lab=vdd}
T {qb pull-up, drives the q inverter and the keeper inverter} 180 185 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 140 0 0 {name=NN4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 110 0 0 {name=l_NN4_d lab=qb}
C {lab_pin.sym} 440 140 0 0 {name=l_NN4_g lab=b}
C {lab_pin.sym} 480 170 0 0 {name=l_NN4_s lab=z}
C {lab_pin.sym} 480 140 0 0 {name=l_NN4_b lab=vss}
T {b-gated device on top: a precharged b meets a clk-gated foot, which halves the glitch} 440 185 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 140 0 0 {name=NN5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 110 0 0 {name=l_NN5_d lab=z}
C {lab_pin.sym} 700 140 0 0 {name=l_NN5_g lab=clk}
C {lab_pin.sym} 740 170 0 0 {name=l_NN5_s lab=vss}
C {lab_pin.sym} 740 140 0 0 {name=l_NN5_b lab=vss}
T {clocked foot of the qb pull-down, 3 fins, no stronger than b can outrun} 700 185 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 980 140 0 0 {name=NP5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1000 110 0 0 {name=l_NP5_d lab=q}
C {lab_pin.sym} 960 140 0 0 {name=l_NP5_g lab=qb}
C {lab_pin.sym} 1000 170 0 0 {name=l_NP5_s lab=vdd}
C {lab_pin.sym} 1000 140 0 0 {name=l_NP5_b lab=vdd}
T {output pull-up, 4 fins as in tspc_dff; the code line it drives settles well inside the shortest update interval} 960 185 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 140 0 0 {name=NN6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 110 0 0 {name=l_NN6_d lab=q}
C {lab_pin.sym} 1220 140 0 0 {name=l_NN6_g lab=qb}
C {lab_pin.sym} 1260 170 0 0 {name=l_NN6_s lab=vss}
C {lab_pin.sym} 1260 140 0 0 {name=l_NN6_b lab=vss}
T {output pull-down, 3 fins to balance the 4-fin pull-up} 1220 185 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 280 0 0 {name=NP6 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 220 250 0 0 {name=l_NP6_d lab=k}
C {lab_pin.sym} 180 280 0 0 {name=l_NP6_g lab=clk}
C {lab_pin.sym} 220 310 0 0 {name=l_NP6_s lab=vdd}
C {lab_pin.sym} 220 280 0 0 {name=l_NP6_b lab=vdd}
T {keeper of a high qb while clk is low; off while clk is high, so it never fights the qb pull-down} 180 325 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 280 0 0 {name=NP7 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 480 250 0 0 {name=l_NP7_d lab=qb}
C {lab_pin.sym} 440 280 0 0 {name=l_NP7_g lab=qk}
C {lab_pin.sym} 480 310 0 0 {name=l_NP7_s lab=k}
C {lab_pin.sym} 480 280 0 0 {name=l_NP7_b lab=vdd}
T {qk-gated half of the high keeper, 1 fin: it only has to beat the off qb pull-down's leakage} 440 325 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 280 0 0 {name=NN7 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 250 0 0 {name=l_NN7_d lab=z}
C {lab_pin.sym} 700 280 0 0 {name=l_NN7_g lab=qk}
C {lab_pin.sym} 740 310 0 0 {name=l_NN7_s lab=vss}
C {lab_pin.sym} 740 280 0 0 {name=l_NN7_b lab=vss}
T {keeper of a low qb through NN4, which b holds on while clk is low and cuts off when b falls to write a high} 700 325 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 980 280 0 0 {name=NP8 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1000 250 0 0 {name=l_NP8_d lab=qk}
C {lab_pin.sym} 960 280 0 0 {name=l_NP8_g lab=qb}
C {lab_pin.sym} 1000 310 0 0 {name=l_NP8_s lab=vdd}
C {lab_pin.sym} 1000 280 0 0 {name=l_NP8_b lab=vdd}
T {keeper feedback from its own inverter, not from q: a coarse line takes longer than the rm_clk pulse to swing, and a keeper on q pulled a new qb back when the pulse ended (slow corner)} 960 325 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 280 0 0 {name=NN8 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1260 250 0 0 {name=l_NN8_d lab=qk}
C {lab_pin.sym} 1220 280 0 0 {name=l_NN8_g lab=qb}
C {lab_pin.sym} 1260 310 0 0 {name=l_NN8_s lab=vss}
C {lab_pin.sym} 1260 280 0 0 {name=l_NN8_b lab=vss}
T {1 fin, as NP8} 1220 325 0 0 0.15 0.15 {}
