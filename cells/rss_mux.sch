v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=c0}
C {ipin.sym} -200 20 0 0 {name=p2 lab=c1}
C {ipin.sym} -200 40 0 0 {name=p3 lab=c2}
C {ipin.sym} -200 60 0 0 {name=p4 lab=c3}
C {ipin.sym} -200 80 0 0 {name=p5 lab=c4}
C {ipin.sym} -200 100 0 0 {name=p6 lab=c5}
C {ipin.sym} -200 120 0 0 {name=p7 lab=c6}
C {ipin.sym} -200 140 0 0 {name=p8 lab=c7}
C {ipin.sym} -200 160 0 0 {name=p9 lab=c8}
C {ipin.sym} -200 180 0 0 {name=p10 lab=sel0}
C {ipin.sym} -200 200 0 0 {name=p11 lab=sel1}
C {ipin.sym} -200 220 0 0 {name=p12 lab=sel2}
C {ipin.sym} -200 240 0 0 {name=p13 lab=sel3}
C {ipin.sym} -200 260 0 0 {name=p14 lab=sel4}
C {ipin.sym} -200 280 0 0 {name=p15 lab=sel5}
C {ipin.sym} -200 300 0 0 {name=p16 lab=sel6}
C {ipin.sym} -200 320 0 0 {name=p17 lab=sel7}
C {opin.sym} -200 340 0 0 {name=p18 lab=rm_clk}
C {iopin.sym} -200 360 0 0 {name=p19 lab=vdd}
C {iopin.sym} -200 380 0 0 {name=p20 lab=vss}
C {asap7/pfet.sym} 200 0 0 0 {name=NPI1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 -30 0 0 {name=l_NPI1_d lab=c_b1}
C {lab_pin.sym} 180 0 0 0 {name=l_NPI1_g lab=c1}
C {lab_pin.sym} 220 30 0 0 {name=l_NPI1_s lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l_NPI1_b lab=vdd}
T {inverts copy 1 for pulse 0, 2 fins so every copy sees the same load} 180 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 0 0 0 {name=NNI1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 -30 0 0 {name=l_NNI1_d lab=c_b1}
C {lab_pin.sym} 440 0 0 0 {name=l_NNI1_g lab=c1}
C {lab_pin.sym} 480 30 0 0 {name=l_NNI1_s lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l_NNI1_b lab=vss}
T {pull-down of the copy 1 inverter, matched to the pull-up} 440 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 0 0 0 {name=NPI2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 -30 0 0 {name=l_NPI2_d lab=c_b2}
C {lab_pin.sym} 700 0 0 0 {name=l_NPI2_g lab=c2}
C {lab_pin.sym} 740 30 0 0 {name=l_NPI2_s lab=vdd}
C {lab_pin.sym} 740 0 0 0 {name=l_NPI2_b lab=vdd}
T {inverts copy 2 for pulse 1, 2 fins so every copy sees the same load} 700 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 0 0 0 {name=NNI2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 -30 0 0 {name=l_NNI2_d lab=c_b2}
C {lab_pin.sym} 960 0 0 0 {name=l_NNI2_g lab=c2}
C {lab_pin.sym} 1000 30 0 0 {name=l_NNI2_s lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l_NNI2_b lab=vss}
T {pull-down of the copy 2 inverter, matched to the pull-up} 960 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 0 0 0 {name=NPI3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 -30 0 0 {name=l_NPI3_d lab=c_b3}
C {lab_pin.sym} 1220 0 0 0 {name=l_NPI3_g lab=c3}
C {lab_pin.sym} 1260 30 0 0 {name=l_NPI3_s lab=vdd}
C {lab_pin.sym} 1260 0 0 0 {name=l_NPI3_b lab=vdd}
T {inverts copy 3 for pulse 2, 2 fins so every copy sees the same load} 1220 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 0 0 0 {name=NNI3 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 -30 0 0 {name=l_NNI3_d lab=c_b3}
C {lab_pin.sym} 1480 0 0 0 {name=l_NNI3_g lab=c3}
C {lab_pin.sym} 1520 30 0 0 {name=l_NNI3_s lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l_NNI3_b lab=vss}
T {pull-down of the copy 3 inverter, matched to the pull-up} 1480 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 140 0 0 {name=NPI4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 110 0 0 {name=l_NPI4_d lab=c_b4}
C {lab_pin.sym} 180 140 0 0 {name=l_NPI4_g lab=c4}
C {lab_pin.sym} 220 170 0 0 {name=l_NPI4_s lab=vdd}
C {lab_pin.sym} 220 140 0 0 {name=l_NPI4_b lab=vdd}
T {inverts copy 4 for pulse 3, 2 fins so every copy sees the same load} 180 185 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 140 0 0 {name=NNI4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 110 0 0 {name=l_NNI4_d lab=c_b4}
C {lab_pin.sym} 440 140 0 0 {name=l_NNI4_g lab=c4}
C {lab_pin.sym} 480 170 0 0 {name=l_NNI4_s lab=vss}
C {lab_pin.sym} 480 140 0 0 {name=l_NNI4_b lab=vss}
T {pull-down of the copy 4 inverter, matched to the pull-up} 440 185 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 140 0 0 {name=NPI5 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 110 0 0 {name=l_NPI5_d lab=c_b5}
C {lab_pin.sym} 700 140 0 0 {name=l_NPI5_g lab=c5}
C {lab_pin.sym} 740 170 0 0 {name=l_NPI5_s lab=vdd}
C {lab_pin.sym} 740 140 0 0 {name=l_NPI5_b lab=vdd}
T {inverts copy 5 for pulse 4, 2 fins so every copy sees the same load} 700 185 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 140 0 0 {name=NNI5 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 110 0 0 {name=l_NNI5_d lab=c_b5}
C {lab_pin.sym} 960 140 0 0 {name=l_NNI5_g lab=c5}
C {lab_pin.sym} 1000 170 0 0 {name=l_NNI5_s lab=vss}
C {lab_pin.sym} 1000 140 0 0 {name=l_NNI5_b lab=vss}
T {pull-down of the copy 5 inverter, matched to the pull-up} 960 185 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 140 0 0 {name=NPI6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1260 110 0 0 {name=l_NPI6_d lab=c_b6}
C {lab_pin.sym} 1220 140 0 0 {name=l_NPI6_g lab=c6}
C {lab_pin.sym} 1260 170 0 0 {name=l_NPI6_s lab=vdd}
C {lab_pin.sym} 1260 140 0 0 {name=l_NPI6_b lab=vdd}
T {inverts copy 6 for pulse 5, 2 fins so every copy sees the same load} 1220 185 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 140 0 0 {name=NNI6 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 110 0 0 {name=l_NNI6_d lab=c_b6}
C {lab_pin.sym} 1480 140 0 0 {name=l_NNI6_g lab=c6}
C {lab_pin.sym} 1520 170 0 0 {name=l_NNI6_s lab=vss}
C {lab_pin.sym} 1520 140 0 0 {name=l_NNI6_b lab=vss}
T {pull-down of the copy 6 inverter, matched to the pull-up} 1480 185 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 280 0 0 {name=NPI7 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 250 0 0 {name=l_NPI7_d lab=c_b7}
C {lab_pin.sym} 180 280 0 0 {name=l_NPI7_g lab=c7}
C {lab_pin.sym} 220 310 0 0 {name=l_NPI7_s lab=vdd}
C {lab_pin.sym} 220 280 0 0 {name=l_NPI7_b lab=vdd}
T {inverts copy 7 for pulse 6, 2 fins so every copy sees the same load} 180 325 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 280 0 0 {name=NNI7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 480 250 0 0 {name=l_NNI7_d lab=c_b7}
C {lab_pin.sym} 440 280 0 0 {name=l_NNI7_g lab=c7}
C {lab_pin.sym} 480 310 0 0 {name=l_NNI7_s lab=vss}
C {lab_pin.sym} 480 280 0 0 {name=l_NNI7_b lab=vss}
T {pull-down of the copy 7 inverter, matched to the pull-up} 440 325 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 280 0 0 {name=NPI8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 740 250 0 0 {name=l_NPI8_d lab=c_b8}
C {lab_pin.sym} 700 280 0 0 {name=l_NPI8_g lab=c8}
C {lab_pin.sym} 740 310 0 0 {name=l_NPI8_s lab=vdd}
C {lab_pin.sym} 740 280 0 0 {name=l_NPI8_b lab=vdd}
T {inverts copy 8 for pulse 7, 2 fins so every copy sees the same load} 700 325 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 280 0 0 {name=NNI8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1000 250 0 0 {name=l_NNI8_d lab=c_b8}
C {lab_pin.sym} 960 280 0 0 {name=l_NNI8_g lab=c8}
C {lab_pin.sym} 1000 310 0 0 {name=l_NNI8_s lab=vss}
C {lab_pin.sym} 1000 280 0 0 {name=l_NNI8_b lab=vss}
T {pull-down of the copy 8 inverter, matched to the pull-up} 960 325 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 280 0 0 {name=NNS0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 250 0 0 {name=l_NNS0_d lab=low_b_s0}
C {lab_pin.sym} 1220 280 0 0 {name=l_NNS0_g lab=sel0}
C {lab_pin.sym} 1260 310 0 0 {name=l_NNS0_s lab=vss}
C {lab_pin.sym} 1260 280 0 0 {name=l_NNS0_b lab=vss}
T {foot of branch 0, static sel, 3 fins like the rest of the 3-stack} 1220 325 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 280 0 0 {name=NNC0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 250 0 0 {name=l_NNC0_d lab=low_b_c0}
C {lab_pin.sym} 1480 280 0 0 {name=l_NNC0_g lab=c0}
C {lab_pin.sym} 1520 310 0 0 {name=l_NNC0_s lab=low_b_s0}
C {lab_pin.sym} 1520 280 0 0 {name=l_NNC0_b lab=vss}
T {copy 0 starts pulse 0, 3-fin stack pulls low_b down within 15 ps} 1480 325 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 420 0 0 {name=NNB0 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 390 0 0 {name=l_NNB0_d lab=low_b}
C {lab_pin.sym} 180 420 0 0 {name=l_NNB0_g lab=c_b1}
C {lab_pin.sym} 220 450 0 0 {name=l_NNB0_s lab=low_b_c0}
C {lab_pin.sym} 220 420 0 0 {name=l_NNB0_b lab=vss}
T {inverted copy 1 ends pulse 0, top of the 3-stack} 180 465 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 420 0 0 {name=NNS1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 390 0 0 {name=l_NNS1_d lab=low_b_s1}
C {lab_pin.sym} 440 420 0 0 {name=l_NNS1_g lab=sel1}
C {lab_pin.sym} 480 450 0 0 {name=l_NNS1_s lab=vss}
C {lab_pin.sym} 480 420 0 0 {name=l_NNS1_b lab=vss}
T {foot of branch 1, static sel, 3 fins like the rest of the 3-stack} 440 465 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 420 0 0 {name=NNC1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 390 0 0 {name=l_NNC1_d lab=low_b_c1}
C {lab_pin.sym} 700 420 0 0 {name=l_NNC1_g lab=c1}
C {lab_pin.sym} 740 450 0 0 {name=l_NNC1_s lab=low_b_s1}
C {lab_pin.sym} 740 420 0 0 {name=l_NNC1_b lab=vss}
T {copy 1 starts pulse 1, 3-fin stack pulls low_b down within 15 ps} 700 465 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 420 0 0 {name=NNB1 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1000 390 0 0 {name=l_NNB1_d lab=low_b}
C {lab_pin.sym} 960 420 0 0 {name=l_NNB1_g lab=c_b2}
C {lab_pin.sym} 1000 450 0 0 {name=l_NNB1_s lab=low_b_c1}
C {lab_pin.sym} 1000 420 0 0 {name=l_NNB1_b lab=vss}
T {inverted copy 2 ends pulse 1, top of the 3-stack} 960 465 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 420 0 0 {name=NNS2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 390 0 0 {name=l_NNS2_d lab=low_b_s2}
C {lab_pin.sym} 1220 420 0 0 {name=l_NNS2_g lab=sel2}
C {lab_pin.sym} 1260 450 0 0 {name=l_NNS2_s lab=vss}
C {lab_pin.sym} 1260 420 0 0 {name=l_NNS2_b lab=vss}
T {foot of branch 2, static sel, 3 fins like the rest of the 3-stack} 1220 465 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 420 0 0 {name=NNC2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 390 0 0 {name=l_NNC2_d lab=low_b_c2}
C {lab_pin.sym} 1480 420 0 0 {name=l_NNC2_g lab=c2}
C {lab_pin.sym} 1520 450 0 0 {name=l_NNC2_s lab=low_b_s2}
C {lab_pin.sym} 1520 420 0 0 {name=l_NNC2_b lab=vss}
T {copy 2 starts pulse 2, 3-fin stack pulls low_b down within 15 ps} 1480 465 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 560 0 0 {name=NNB2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 530 0 0 {name=l_NNB2_d lab=low_b}
C {lab_pin.sym} 180 560 0 0 {name=l_NNB2_g lab=c_b3}
C {lab_pin.sym} 220 590 0 0 {name=l_NNB2_s lab=low_b_c2}
C {lab_pin.sym} 220 560 0 0 {name=l_NNB2_b lab=vss}
T {inverted copy 3 ends pulse 2, top of the 3-stack} 180 605 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 560 0 0 {name=NNS3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 530 0 0 {name=l_NNS3_d lab=low_b_s3}
C {lab_pin.sym} 440 560 0 0 {name=l_NNS3_g lab=sel3}
C {lab_pin.sym} 480 590 0 0 {name=l_NNS3_s lab=vss}
C {lab_pin.sym} 480 560 0 0 {name=l_NNS3_b lab=vss}
T {foot of branch 3, static sel, 3 fins like the rest of the 3-stack} 440 605 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 560 0 0 {name=NNC3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 530 0 0 {name=l_NNC3_d lab=low_b_c3}
C {lab_pin.sym} 700 560 0 0 {name=l_NNC3_g lab=c3}
C {lab_pin.sym} 740 590 0 0 {name=l_NNC3_s lab=low_b_s3}
C {lab_pin.sym} 740 560 0 0 {name=l_NNC3_b lab=vss}
T {copy 3 starts pulse 3, 3-fin stack pulls low_b down within 15 ps} 700 605 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 560 0 0 {name=NNB3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1000 530 0 0 {name=l_NNB3_d lab=low_b}
C {lab_pin.sym} 960 560 0 0 {name=l_NNB3_g lab=c_b4}
C {lab_pin.sym} 1000 590 0 0 {name=l_NNB3_s lab=low_b_c3}
C {lab_pin.sym} 1000 560 0 0 {name=l_NNB3_b lab=vss}
T {inverted copy 4 ends pulse 3, top of the 3-stack} 960 605 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 560 0 0 {name=NPS0 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 530 0 0 {name=l_NPS0_d lab=low_b_p0}
C {lab_pin.sym} 1220 560 0 0 {name=l_NPS0_g lab=sel0}
C {lab_pin.sym} 1260 590 0 0 {name=l_NPS0_s lab=vdd}
C {lab_pin.sym} 1260 560 0 0 {name=l_NPS0_b lab=vdd}
T {pull-up group 0 of four in series, 3 fins each, sel device held on when unselected} 1220 605 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 560 0 0 {name=NPC0 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 530 0 0 {name=l_NPC0_d lab=low_b_p0}
C {lab_pin.sym} 1480 560 0 0 {name=l_NPC0_g lab=c0}
C {lab_pin.sym} 1520 590 0 0 {name=l_NPC0_s lab=vdd}
C {lab_pin.sym} 1520 560 0 0 {name=l_NPC0_b lab=vdd}
T {parallel pull-up of group 0, gated by copy 0} 1480 605 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 700 0 0 {name=NPB0 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 670 0 0 {name=l_NPB0_d lab=low_b_p0}
C {lab_pin.sym} 180 700 0 0 {name=l_NPB0_g lab=c_b1}
C {lab_pin.sym} 220 730 0 0 {name=l_NPB0_s lab=vdd}
C {lab_pin.sym} 220 700 0 0 {name=l_NPB0_b lab=vdd}
T {parallel pull-up of group 0, gated by inverted copy 1} 180 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 700 0 0 {name=NPS1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 670 0 0 {name=l_NPS1_d lab=low_b_p1}
C {lab_pin.sym} 440 700 0 0 {name=l_NPS1_g lab=sel1}
C {lab_pin.sym} 480 730 0 0 {name=l_NPS1_s lab=low_b_p0}
C {lab_pin.sym} 480 700 0 0 {name=l_NPS1_b lab=vdd}
T {pull-up group 1 of four in series, 3 fins each, sel device held on when unselected} 440 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 700 0 0 {name=NPC1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 670 0 0 {name=l_NPC1_d lab=low_b_p1}
C {lab_pin.sym} 700 700 0 0 {name=l_NPC1_g lab=c1}
C {lab_pin.sym} 740 730 0 0 {name=l_NPC1_s lab=low_b_p0}
C {lab_pin.sym} 740 700 0 0 {name=l_NPC1_b lab=vdd}
T {parallel pull-up of group 1, gated by copy 1} 700 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 980 700 0 0 {name=NPB1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1000 670 0 0 {name=l_NPB1_d lab=low_b_p1}
C {lab_pin.sym} 960 700 0 0 {name=l_NPB1_g lab=c_b2}
C {lab_pin.sym} 1000 730 0 0 {name=l_NPB1_s lab=low_b_p0}
C {lab_pin.sym} 1000 700 0 0 {name=l_NPB1_b lab=vdd}
T {parallel pull-up of group 1, gated by inverted copy 2} 960 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 700 0 0 {name=NPS2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 670 0 0 {name=l_NPS2_d lab=low_b_p2}
C {lab_pin.sym} 1220 700 0 0 {name=l_NPS2_g lab=sel2}
C {lab_pin.sym} 1260 730 0 0 {name=l_NPS2_s lab=low_b_p1}
C {lab_pin.sym} 1260 700 0 0 {name=l_NPS2_b lab=vdd}
T {pull-up group 2 of four in series, 3 fins each, sel device held on when unselected} 1220 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 700 0 0 {name=NPC2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 670 0 0 {name=l_NPC2_d lab=low_b_p2}
C {lab_pin.sym} 1480 700 0 0 {name=l_NPC2_g lab=c2}
C {lab_pin.sym} 1520 730 0 0 {name=l_NPC2_s lab=low_b_p1}
C {lab_pin.sym} 1520 700 0 0 {name=l_NPC2_b lab=vdd}
T {parallel pull-up of group 2, gated by copy 2} 1480 745 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 840 0 0 {name=NPB2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 810 0 0 {name=l_NPB2_d lab=low_b_p2}
C {lab_pin.sym} 180 840 0 0 {name=l_NPB2_g lab=c_b3}
C {lab_pin.sym} 220 870 0 0 {name=l_NPB2_s lab=low_b_p1}
C {lab_pin.sym} 220 840 0 0 {name=l_NPB2_b lab=vdd}
T {parallel pull-up of group 2, gated by inverted copy 3} 180 885 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 840 0 0 {name=NPS3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 810 0 0 {name=l_NPS3_d lab=low_b}
C {lab_pin.sym} 440 840 0 0 {name=l_NPS3_g lab=sel3}
C {lab_pin.sym} 480 870 0 0 {name=l_NPS3_s lab=low_b_p2}
C {lab_pin.sym} 480 840 0 0 {name=l_NPS3_b lab=vdd}
T {pull-up group 3 of four in series, 3 fins each, sel device held on when unselected} 440 885 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 840 0 0 {name=NPC3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 810 0 0 {name=l_NPC3_d lab=low_b}
C {lab_pin.sym} 700 840 0 0 {name=l_NPC3_g lab=c3}
C {lab_pin.sym} 740 870 0 0 {name=l_NPC3_s lab=low_b_p2}
C {lab_pin.sym} 740 840 0 0 {name=l_NPC3_b lab=vdd}
T {parallel pull-up of group 3, gated by copy 3} 700 885 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 980 840 0 0 {name=NPB3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1000 810 0 0 {name=l_NPB3_d lab=low_b}
C {lab_pin.sym} 960 840 0 0 {name=l_NPB3_g lab=c_b4}
C {lab_pin.sym} 1000 870 0 0 {name=l_NPB3_s lab=low_b_p2}
C {lab_pin.sym} 1000 840 0 0 {name=l_NPB3_b lab=vdd}
T {parallel pull-up of group 3, gated by inverted copy 4} 960 885 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 840 0 0 {name=NNS4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 810 0 0 {name=l_NNS4_d lab=high_b_s4}
C {lab_pin.sym} 1220 840 0 0 {name=l_NNS4_g lab=sel4}
C {lab_pin.sym} 1260 870 0 0 {name=l_NNS4_s lab=vss}
C {lab_pin.sym} 1260 840 0 0 {name=l_NNS4_b lab=vss}
T {foot of branch 4, static sel, 3 fins like the rest of the 3-stack} 1220 885 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 840 0 0 {name=NNC4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 810 0 0 {name=l_NNC4_d lab=high_b_c4}
C {lab_pin.sym} 1480 840 0 0 {name=l_NNC4_g lab=c4}
C {lab_pin.sym} 1520 870 0 0 {name=l_NNC4_s lab=high_b_s4}
C {lab_pin.sym} 1520 840 0 0 {name=l_NNC4_b lab=vss}
T {copy 4 starts pulse 4, 3-fin stack pulls high_b down within 15 ps} 1480 885 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 980 0 0 {name=NNB4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 950 0 0 {name=l_NNB4_d lab=high_b}
C {lab_pin.sym} 180 980 0 0 {name=l_NNB4_g lab=c_b5}
C {lab_pin.sym} 220 1010 0 0 {name=l_NNB4_s lab=high_b_c4}
C {lab_pin.sym} 220 980 0 0 {name=l_NNB4_b lab=vss}
T {inverted copy 5 ends pulse 4, top of the 3-stack} 180 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 980 0 0 {name=NNS5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 950 0 0 {name=l_NNS5_d lab=high_b_s5}
C {lab_pin.sym} 440 980 0 0 {name=l_NNS5_g lab=sel5}
C {lab_pin.sym} 480 1010 0 0 {name=l_NNS5_s lab=vss}
C {lab_pin.sym} 480 980 0 0 {name=l_NNS5_b lab=vss}
T {foot of branch 5, static sel, 3 fins like the rest of the 3-stack} 440 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 980 0 0 {name=NNC5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 950 0 0 {name=l_NNC5_d lab=high_b_c5}
C {lab_pin.sym} 700 980 0 0 {name=l_NNC5_g lab=c5}
C {lab_pin.sym} 740 1010 0 0 {name=l_NNC5_s lab=high_b_s5}
C {lab_pin.sym} 740 980 0 0 {name=l_NNC5_b lab=vss}
T {copy 5 starts pulse 5, 3-fin stack pulls high_b down within 15 ps} 700 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 980 0 0 {name=NNB5 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1000 950 0 0 {name=l_NNB5_d lab=high_b}
C {lab_pin.sym} 960 980 0 0 {name=l_NNB5_g lab=c_b6}
C {lab_pin.sym} 1000 1010 0 0 {name=l_NNB5_s lab=high_b_c5}
C {lab_pin.sym} 1000 980 0 0 {name=l_NNB5_b lab=vss}
T {inverted copy 6 ends pulse 5, top of the 3-stack} 960 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1240 980 0 0 {name=NNS6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 950 0 0 {name=l_NNS6_d lab=high_b_s6}
C {lab_pin.sym} 1220 980 0 0 {name=l_NNS6_g lab=sel6}
C {lab_pin.sym} 1260 1010 0 0 {name=l_NNS6_s lab=vss}
C {lab_pin.sym} 1260 980 0 0 {name=l_NNS6_b lab=vss}
T {foot of branch 6, static sel, 3 fins like the rest of the 3-stack} 1220 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1500 980 0 0 {name=NNC6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 950 0 0 {name=l_NNC6_d lab=high_b_c6}
C {lab_pin.sym} 1480 980 0 0 {name=l_NNC6_g lab=c6}
C {lab_pin.sym} 1520 1010 0 0 {name=l_NNC6_s lab=high_b_s6}
C {lab_pin.sym} 1520 980 0 0 {name=l_NNC6_b lab=vss}
T {copy 6 starts pulse 6, 3-fin stack pulls high_b down within 15 ps} 1480 1025 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 1120 0 0 {name=NNB6 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 1090 0 0 {name=l_NNB6_d lab=high_b}
C {lab_pin.sym} 180 1120 0 0 {name=l_NNB6_g lab=c_b7}
C {lab_pin.sym} 220 1150 0 0 {name=l_NNB6_s lab=high_b_c6}
C {lab_pin.sym} 220 1120 0 0 {name=l_NNB6_b lab=vss}
T {inverted copy 7 ends pulse 6, top of the 3-stack} 180 1165 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 1120 0 0 {name=NNS7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 1090 0 0 {name=l_NNS7_d lab=high_b_s7}
C {lab_pin.sym} 440 1120 0 0 {name=l_NNS7_g lab=sel7}
C {lab_pin.sym} 480 1150 0 0 {name=l_NNS7_s lab=vss}
C {lab_pin.sym} 480 1120 0 0 {name=l_NNS7_b lab=vss}
T {foot of branch 7, static sel, 3 fins like the rest of the 3-stack} 440 1165 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 720 1120 0 0 {name=NNC7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 1090 0 0 {name=l_NNC7_d lab=high_b_c7}
C {lab_pin.sym} 700 1120 0 0 {name=l_NNC7_g lab=c7}
C {lab_pin.sym} 740 1150 0 0 {name=l_NNC7_s lab=high_b_s7}
C {lab_pin.sym} 740 1120 0 0 {name=l_NNC7_b lab=vss}
T {copy 7 starts pulse 7, 3-fin stack pulls high_b down within 15 ps} 700 1165 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 980 1120 0 0 {name=NNB7 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1000 1090 0 0 {name=l_NNB7_d lab=high_b}
C {lab_pin.sym} 960 1120 0 0 {name=l_NNB7_g lab=c_b8}
C {lab_pin.sym} 1000 1150 0 0 {name=l_NNB7_s lab=high_b_c7}
C {lab_pin.sym} 1000 1120 0 0 {name=l_NNB7_b lab=vss}
T {inverted copy 8 ends pulse 7, top of the 3-stack} 960 1165 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 1120 0 0 {name=NPS4 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 1090 0 0 {name=l_NPS4_d lab=high_b_p4}
C {lab_pin.sym} 1220 1120 0 0 {name=l_NPS4_g lab=sel4}
C {lab_pin.sym} 1260 1150 0 0 {name=l_NPS4_s lab=vdd}
C {lab_pin.sym} 1260 1120 0 0 {name=l_NPS4_b lab=vdd}
T {pull-up group 4 of four in series, 3 fins each, sel device held on when unselected} 1220 1165 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 1120 0 0 {name=NPC4 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 1090 0 0 {name=l_NPC4_d lab=high_b_p4}
C {lab_pin.sym} 1480 1120 0 0 {name=l_NPC4_g lab=c4}
C {lab_pin.sym} 1520 1150 0 0 {name=l_NPC4_s lab=vdd}
C {lab_pin.sym} 1520 1120 0 0 {name=l_NPC4_b lab=vdd}
T {parallel pull-up of group 4, gated by copy 4} 1480 1165 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 1260 0 0 {name=NPB4 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 1230 0 0 {name=l_NPB4_d lab=high_b_p4}
C {lab_pin.sym} 180 1260 0 0 {name=l_NPB4_g lab=c_b5}
C {lab_pin.sym} 220 1290 0 0 {name=l_NPB4_s lab=vdd}
C {lab_pin.sym} 220 1260 0 0 {name=l_NPB4_b lab=vdd}
T {parallel pull-up of group 4, gated by inverted copy 5} 180 1305 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 1260 0 0 {name=NPS5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 1230 0 0 {name=l_NPS5_d lab=high_b_p5}
C {lab_pin.sym} 440 1260 0 0 {name=l_NPS5_g lab=sel5}
C {lab_pin.sym} 480 1290 0 0 {name=l_NPS5_s lab=high_b_p4}
C {lab_pin.sym} 480 1260 0 0 {name=l_NPS5_b lab=vdd}
T {pull-up group 5 of four in series, 3 fins each, sel device held on when unselected} 440 1305 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 1260 0 0 {name=NPC5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 1230 0 0 {name=l_NPC5_d lab=high_b_p5}
C {lab_pin.sym} 700 1260 0 0 {name=l_NPC5_g lab=c5}
C {lab_pin.sym} 740 1290 0 0 {name=l_NPC5_s lab=high_b_p4}
C {lab_pin.sym} 740 1260 0 0 {name=l_NPC5_b lab=vdd}
T {parallel pull-up of group 5, gated by copy 5} 700 1305 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 980 1260 0 0 {name=NPB5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1000 1230 0 0 {name=l_NPB5_d lab=high_b_p5}
C {lab_pin.sym} 960 1260 0 0 {name=l_NPB5_g lab=c_b6}
C {lab_pin.sym} 1000 1290 0 0 {name=l_NPB5_s lab=high_b_p4}
C {lab_pin.sym} 1000 1260 0 0 {name=l_NPB5_b lab=vdd}
T {parallel pull-up of group 5, gated by inverted copy 6} 960 1305 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 1260 0 0 {name=NPS6 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1260 1230 0 0 {name=l_NPS6_d lab=high_b_p6}
C {lab_pin.sym} 1220 1260 0 0 {name=l_NPS6_g lab=sel6}
C {lab_pin.sym} 1260 1290 0 0 {name=l_NPS6_s lab=high_b_p5}
C {lab_pin.sym} 1260 1260 0 0 {name=l_NPS6_b lab=vdd}
T {pull-up group 6 of four in series, 3 fins each, sel device held on when unselected} 1220 1305 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 1260 0 0 {name=NPC6 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1520 1230 0 0 {name=l_NPC6_d lab=high_b_p6}
C {lab_pin.sym} 1480 1260 0 0 {name=l_NPC6_g lab=c6}
C {lab_pin.sym} 1520 1290 0 0 {name=l_NPC6_s lab=high_b_p5}
C {lab_pin.sym} 1520 1260 0 0 {name=l_NPC6_b lab=vdd}
T {parallel pull-up of group 6, gated by copy 6} 1480 1305 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 200 1400 0 0 {name=NPB6 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 220 1370 0 0 {name=l_NPB6_d lab=high_b_p6}
C {lab_pin.sym} 180 1400 0 0 {name=l_NPB6_g lab=c_b7}
C {lab_pin.sym} 220 1430 0 0 {name=l_NPB6_s lab=high_b_p5}
C {lab_pin.sym} 220 1400 0 0 {name=l_NPB6_b lab=vdd}
T {parallel pull-up of group 6, gated by inverted copy 7} 180 1445 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 460 1400 0 0 {name=NPS7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 480 1370 0 0 {name=l_NPS7_d lab=high_b}
C {lab_pin.sym} 440 1400 0 0 {name=l_NPS7_g lab=sel7}
C {lab_pin.sym} 480 1430 0 0 {name=l_NPS7_s lab=high_b_p6}
C {lab_pin.sym} 480 1400 0 0 {name=l_NPS7_b lab=vdd}
T {pull-up group 7 of four in series, 3 fins each, sel device held on when unselected} 440 1445 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 720 1400 0 0 {name=NPC7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 740 1370 0 0 {name=l_NPC7_d lab=high_b}
C {lab_pin.sym} 700 1400 0 0 {name=l_NPC7_g lab=c7}
C {lab_pin.sym} 740 1430 0 0 {name=l_NPC7_s lab=high_b_p6}
C {lab_pin.sym} 740 1400 0 0 {name=l_NPC7_b lab=vdd}
T {parallel pull-up of group 7, gated by copy 7} 700 1445 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 980 1400 0 0 {name=NPB7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1000 1370 0 0 {name=l_NPB7_d lab=high_b}
C {lab_pin.sym} 960 1400 0 0 {name=l_NPB7_g lab=c_b8}
C {lab_pin.sym} 1000 1430 0 0 {name=l_NPB7_s lab=high_b_p6}
C {lab_pin.sym} 1000 1400 0 0 {name=l_NPB7_b lab=vdd}
T {parallel pull-up of group 7, gated by inverted copy 8} 960 1445 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1240 1400 0 0 {name=NPO1 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1260 1370 0 0 {name=l_NPO1_d lab=rm_clk}
C {lab_pin.sym} 1220 1400 0 0 {name=l_NPO1_g lab=low_b}
C {lab_pin.sym} 1260 1430 0 0 {name=l_NPO1_s lab=vdd}
C {lab_pin.sym} 1260 1400 0 0 {name=l_NPO1_b lab=vdd}
T {NAND pull-up, 6 fins drive the code_reg input and 14 um of wire with a fast rising edge} 1220 1445 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1500 1400 0 0 {name=NPO2 model=pmos_lvt l=20n nfin=6}
C {lab_pin.sym} 1520 1370 0 0 {name=l_NPO2_d lab=rm_clk}
C {lab_pin.sym} 1480 1400 0 0 {name=l_NPO2_g lab=high_b}
C {lab_pin.sym} 1520 1430 0 0 {name=l_NPO2_s lab=vdd}
C {lab_pin.sym} 1520 1400 0 0 {name=l_NPO2_b lab=vdd}
T {NAND pull-up of the upper half, matched to NPO1} 1480 1445 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 200 1540 0 0 {name=NNO1 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 220 1510 0 0 {name=l_NNO1_d lab=rm_clk}
C {lab_pin.sym} 180 1540 0 0 {name=l_NNO1_g lab=low_b}
C {lab_pin.sym} 220 1570 0 0 {name=l_NNO1_s lab=nand_mid}
C {lab_pin.sym} 220 1540 0 0 {name=l_NNO1_b lab=vss}
T {NAND pull-down stack, 6 fins each to match the pull-ups} 180 1585 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 460 1540 0 0 {name=NNO2 model=nmos_lvt l=20n nfin=6}
C {lab_pin.sym} 480 1510 0 0 {name=l_NNO2_d lab=nand_mid}
C {lab_pin.sym} 440 1540 0 0 {name=l_NNO2_g lab=high_b}
C {lab_pin.sym} 480 1570 0 0 {name=l_NNO2_s lab=vss}
C {lab_pin.sym} 480 1540 0 0 {name=l_NNO2_b lab=vss}
T {lower device of the NAND pull-down stack} 440 1585 0 0 0.15 0.15 {}
