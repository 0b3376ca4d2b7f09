v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=mc_b}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=hold}
C {opin.sym} -300 -280 0 0 {name=p4 lab=q1}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l_NP1_d lab=f1_h}
C {lab_pin.sym} -20 0 0 0 {name=l_NP1_g lab=hold}
C {lab_pin.sym} 20 30 0 0 {name=l_NP1_s lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_NP1_b lab=vdd}
T {restart switch at the top of the stack, 4 fins so it costs the counting path little} -20 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 -30 0 0 {name=l_NP2_d lab=f1_c}
C {lab_pin.sym} 240 0 0 0 {name=l_NP2_g lab=q2_b}
C {lab_pin.sym} 280 30 0 0 {name=l_NP2_s lab=f1_h}
C {lab_pin.sym} 280 0 0 0 {name=l_NP2_b lab=vdd}
T {q2 path: the one-cycle critical path of the prescaler, 3 fins like the shared flop} 240 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 -30 0 0 {name=l_NP3_d lab=f1_m}
C {lab_pin.sym} 500 0 0 0 {name=l_NP3_g lab=mc_b}
C {lab_pin.sym} 540 30 0 0 {name=l_NP3_s lab=f1_h}
C {lab_pin.sym} 540 0 0 0 {name=l_NP3_b lab=vdd}
T {modulus branch, only holds the node, 3 fins} 500 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 -30 0 0 {name=l_NP4_d lab=f1_c}
C {lab_pin.sym} 760 0 0 0 {name=l_NP4_g lab=q3_b}
C {lab_pin.sym} 800 30 0 0 {name=l_NP4_s lab=f1_m}
C {lab_pin.sym} 800 0 0 0 {name=l_NP4_b lab=vdd}
T {modulus branch, in series with NP3} 760 45 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1040 0 0 0 {name=NP5 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l_NP5_d lab=f1_a}
C {lab_pin.sym} 1020 0 0 0 {name=l_NP5_g lab=clk}
C {lab_pin.sym} 1060 30 0 0 {name=l_NP5_s lab=f1_c}
C {lab_pin.sym} 1060 0 0 0 {name=l_NP5_b lab=vdd}
T {clocked device of a stack up to four high, 4 fins so f1_a rises well inside the low half of a slow 4.5 GHz cycle} 1020 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1320 -30 0 0 {name=l_NN1_d lab=f1_a}
C {lab_pin.sym} 1280 0 0 0 {name=l_NN1_g lab=hold}
C {lab_pin.sym} 1320 30 0 0 {name=l_NN1_s lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l_NN1_b lab=vss}
T {restart pull-down, static, 2 fins} 1280 45 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 160 0 0 {name=NN2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 130 0 0 {name=l_NN2_d lab=f1_a}
C {lab_pin.sym} -20 160 0 0 {name=l_NN2_g lab=q2_b}
C {lab_pin.sym} 20 190 0 0 {name=l_NN2_s lab=f1_y}
C {lab_pin.sym} 20 160 0 0 {name=l_NN2_b lab=vss}
T {stack of two with NN3 or NN4, 3 fins} -20 205 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 160 0 0 {name=NN3 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 130 0 0 {name=l_NN3_d lab=f1_y}
C {lab_pin.sym} 240 160 0 0 {name=l_NN3_g lab=mc_b}
C {lab_pin.sym} 280 190 0 0 {name=l_NN3_s lab=vss}
C {lab_pin.sym} 280 160 0 0 {name=l_NN3_b lab=vss}
T {modulus pull-down, matched to NN2} 240 205 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 160 0 0 {name=NN4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 130 0 0 {name=l_NN4_d lab=f1_y}
C {lab_pin.sym} 500 160 0 0 {name=l_NN4_g lab=q3_b}
C {lab_pin.sym} 540 190 0 0 {name=l_NN4_s lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l_NN4_b lab=vss}
T {q3 pull-down, matched to NN2} 500 205 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 160 0 0 {name=NP6 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 130 0 0 {name=l_NP6_d lab=f1_b}
C {lab_pin.sym} 760 160 0 0 {name=l_NP6_g lab=clk}
C {lab_pin.sym} 800 190 0 0 {name=l_NP6_s lab=vdd}
C {lab_pin.sym} 800 160 0 0 {name=l_NP6_b lab=vdd}
T {precharge, has the whole low half cycle} 760 205 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1040 160 0 0 {name=NN5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 130 0 0 {name=l_NN5_d lab=f1_b}
C {lab_pin.sym} 1020 160 0 0 {name=l_NN5_g lab=f1_a}
C {lab_pin.sym} 1060 190 0 0 {name=l_NN5_s lab=f1_w}
C {lab_pin.sym} 1060 160 0 0 {name=l_NN5_b lab=vss}
T {evaluate stack, 4 fins so f1_b falls before the q1_b stack conducts} 1020 205 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 160 0 0 {name=NN6 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 130 0 0 {name=l_NN6_d lab=f1_w}
C {lab_pin.sym} 1280 160 0 0 {name=l_NN6_g lab=clk}
C {lab_pin.sym} 1320 190 0 0 {name=l_NN6_s lab=vss}
C {lab_pin.sym} 1320 160 0 0 {name=l_NN6_b lab=vss}
T {clocked foot, matched to NN5} 1280 205 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 320 0 0 {name=NP7 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 290 0 0 {name=l_NP7_d lab=q1_b}
C {lab_pin.sym} -20 320 0 0 {name=l_NP7_g lab=f1_b}
C {lab_pin.sym} 20 350 0 0 {name=l_NP7_s lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l_NP7_b lab=vdd}
T {q1_b pull-up, drives the q1 inverter} -20 365 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 320 0 0 {name=NN7 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 290 0 0 {name=l_NN7_d lab=q1_b}
C {lab_pin.sym} 240 320 0 0 {name=l_NN7_g lab=f1_b}
C {lab_pin.sym} 280 350 0 0 {name=l_NN7_s lab=f1_z}
C {lab_pin.sym} 280 320 0 0 {name=l_NN7_b lab=vss}
T {f1_b on top and clk at the foot, so q1_b dips little at the clk edge and q1 does not glitch the counter clock} 240 365 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 320 0 0 {name=NN8 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 290 0 0 {name=l_NN8_d lab=f1_z}
C {lab_pin.sym} 500 320 0 0 {name=l_NN8_g lab=clk}
C {lab_pin.sym} 540 350 0 0 {name=l_NN8_s lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l_NN8_b lab=vss}
T {clocked foot, 4 fins to match the 3-fin pull-up} 500 365 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 320 0 0 {name=NP8 model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 800 290 0 0 {name=l_NP8_d lab=q1}
C {lab_pin.sym} 760 320 0 0 {name=l_NP8_g lab=q1_b}
C {lab_pin.sym} 800 350 0 0 {name=l_NP8_s lab=vdd}
C {lab_pin.sym} 800 320 0 0 {name=l_NP8_b lab=vdd}
T {q1 drives the F2 input and both counter clocks, 5 fins} 760 365 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1040 320 0 0 {name=NN9 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 290 0 0 {name=l_NN9_d lab=q1}
C {lab_pin.sym} 1020 320 0 0 {name=l_NN9_g lab=q1_b}
C {lab_pin.sym} 1060 350 0 0 {name=l_NN9_s lab=vss}
C {lab_pin.sym} 1060 320 0 0 {name=l_NN9_b lab=vss}
T {q1 pull-down, 4 fins against the 5-fin pull-up} 1020 365 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 320 0 0 {name=NP9 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 290 0 0 {name=l_NP9_d lab=f2_x}
C {lab_pin.sym} 1280 320 0 0 {name=l_NP9_g lab=q1}
C {lab_pin.sym} 1320 350 0 0 {name=l_NP9_s lab=vdd}
C {lab_pin.sym} 1320 320 0 0 {name=l_NP9_b lab=vdd}
T {F2 input stack, as the shared flop} 1280 365 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 480 0 0 {name=NP10 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 450 0 0 {name=l_NP10_d lab=f2_a}
C {lab_pin.sym} -20 480 0 0 {name=l_NP10_g lab=clk}
C {lab_pin.sym} 20 510 0 0 {name=l_NP10_s lab=f2_x}
C {lab_pin.sym} 20 480 0 0 {name=l_NP10_b lab=vdd}
T {F2 clocked input device, matched to NP9} -20 525 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 480 0 0 {name=NN10 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 450 0 0 {name=l_NN10_d lab=f2_a}
C {lab_pin.sym} 240 480 0 0 {name=l_NN10_g lab=q1}
C {lab_pin.sym} 280 510 0 0 {name=l_NN10_s lab=vss}
C {lab_pin.sym} 280 480 0 0 {name=l_NN10_b lab=vss}
T {F2 input pull-down, 2 fins against the 3-fin stack} 240 525 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 480 0 0 {name=NP11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 450 0 0 {name=l_NP11_d lab=f2_b}
C {lab_pin.sym} 500 480 0 0 {name=l_NP11_g lab=clk}
C {lab_pin.sym} 540 510 0 0 {name=l_NP11_s lab=vdd}
C {lab_pin.sym} 540 480 0 0 {name=l_NP11_b lab=vdd}
T {F2 precharge} 500 525 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 480 0 0 {name=NN11 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 450 0 0 {name=l_NN11_d lab=f2_b}
C {lab_pin.sym} 760 480 0 0 {name=l_NN11_g lab=f2_a}
C {lab_pin.sym} 800 510 0 0 {name=l_NN11_s lab=f2_w}
C {lab_pin.sym} 800 480 0 0 {name=l_NN11_b lab=vss}
T {F2 evaluate stack, 4 fins as in F1} 760 525 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1040 480 0 0 {name=NN12 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1060 450 0 0 {name=l_NN12_d lab=f2_w}
C {lab_pin.sym} 1020 480 0 0 {name=l_NN12_g lab=clk}
C {lab_pin.sym} 1060 510 0 0 {name=l_NN12_s lab=vss}
C {lab_pin.sym} 1060 480 0 0 {name=l_NN12_b lab=vss}
T {F2 clocked foot} 1020 525 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 480 0 0 {name=NP12 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 450 0 0 {name=l_NP12_d lab=q2_b}
C {lab_pin.sym} 1280 480 0 0 {name=l_NP12_g lab=f2_b}
C {lab_pin.sym} 1320 510 0 0 {name=l_NP12_s lab=vdd}
C {lab_pin.sym} 1320 480 0 0 {name=l_NP12_b lab=vdd}
T {q2_b pull-up, drives F1 and the q2 inverter} 1280 525 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 640 0 0 {name=NN13 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 610 0 0 {name=l_NN13_d lab=q2_b}
C {lab_pin.sym} -20 640 0 0 {name=l_NN13_g lab=f2_b}
C {lab_pin.sym} 20 670 0 0 {name=l_NN13_s lab=f2_z}
C {lab_pin.sym} 20 640 0 0 {name=l_NN13_b lab=vss}
T {q2_b stack of two, f2_b on top as in F1} -20 685 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 640 0 0 {name=NN14 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 610 0 0 {name=l_NN14_d lab=f2_z}
C {lab_pin.sym} 240 640 0 0 {name=l_NN14_g lab=clk}
C {lab_pin.sym} 280 670 0 0 {name=l_NN14_s lab=vss}
C {lab_pin.sym} 280 640 0 0 {name=l_NN14_b lab=vss}
T {clocked foot, matched to NN13} 240 685 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 640 0 0 {name=NP13 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 610 0 0 {name=l_NP13_d lab=q2}
C {lab_pin.sym} 500 640 0 0 {name=l_NP13_g lab=q2_b}
C {lab_pin.sym} 540 670 0 0 {name=l_NP13_s lab=vdd}
C {lab_pin.sym} 540 640 0 0 {name=l_NP13_b lab=vdd}
T {q2 drives the F3 input only} 500 685 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 640 0 0 {name=NN15 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 610 0 0 {name=l_NN15_d lab=q2}
C {lab_pin.sym} 760 640 0 0 {name=l_NN15_g lab=q2_b}
C {lab_pin.sym} 800 670 0 0 {name=l_NN15_s lab=vss}
C {lab_pin.sym} 800 640 0 0 {name=l_NN15_b lab=vss}
T {q2 pull-down} 760 685 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1040 640 0 0 {name=NP14 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 610 0 0 {name=l_NP14_d lab=f3_x}
C {lab_pin.sym} 1020 640 0 0 {name=l_NP14_g lab=q2}
C {lab_pin.sym} 1060 670 0 0 {name=l_NP14_s lab=vdd}
C {lab_pin.sym} 1060 640 0 0 {name=l_NP14_b lab=vdd}
T {F3 input stack} 1020 685 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 640 0 0 {name=NP15 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1320 610 0 0 {name=l_NP15_d lab=f3_a}
C {lab_pin.sym} 1280 640 0 0 {name=l_NP15_g lab=clk}
C {lab_pin.sym} 1320 670 0 0 {name=l_NP15_s lab=f3_x}
C {lab_pin.sym} 1320 640 0 0 {name=l_NP15_b lab=vdd}
T {F3 clocked input device} 1280 685 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 800 0 0 {name=NN16 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 0 {name=l_NN16_d lab=f3_a}
C {lab_pin.sym} -20 800 0 0 {name=l_NN16_g lab=q2}
C {lab_pin.sym} 20 830 0 0 {name=l_NN16_s lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l_NN16_b lab=vss}
T {F3 input pull-down} -20 845 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 800 0 0 {name=NP16 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 770 0 0 {name=l_NP16_d lab=f3_b}
C {lab_pin.sym} 240 800 0 0 {name=l_NP16_g lab=clk}
C {lab_pin.sym} 280 830 0 0 {name=l_NP16_s lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l_NP16_b lab=vdd}
T {F3 precharge} 240 845 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 800 0 0 {name=NN17 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 770 0 0 {name=l_NN17_d lab=f3_b}
C {lab_pin.sym} 500 800 0 0 {name=l_NN17_g lab=f3_a}
C {lab_pin.sym} 540 830 0 0 {name=l_NN17_s lab=f3_w}
C {lab_pin.sym} 540 800 0 0 {name=l_NN17_b lab=vss}
T {F3 evaluate stack, 4 fins as in F1} 500 845 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 800 0 0 {name=NN18 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 770 0 0 {name=l_NN18_d lab=f3_w}
C {lab_pin.sym} 760 800 0 0 {name=l_NN18_g lab=clk}
C {lab_pin.sym} 800 830 0 0 {name=l_NN18_s lab=vss}
C {lab_pin.sym} 800 800 0 0 {name=l_NN18_b lab=vss}
T {F3 clocked foot} 760 845 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1040 800 0 0 {name=NP17 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 1060 770 0 0 {name=l_NP17_d lab=q3_b}
C {lab_pin.sym} 1020 800 0 0 {name=l_NP17_g lab=f3_b}
C {lab_pin.sym} 1060 830 0 0 {name=l_NP17_s lab=vdd}
C {lab_pin.sym} 1060 800 0 0 {name=l_NP17_b lab=vdd}
T {q3_b pull-up, drives two F1 gates} 1020 845 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1300 800 0 0 {name=NN19 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 770 0 0 {name=l_NN19_d lab=q3_b}
C {lab_pin.sym} 1280 800 0 0 {name=l_NN19_g lab=f3_b}
C {lab_pin.sym} 1320 830 0 0 {name=l_NN19_s lab=f3_z}
C {lab_pin.sym} 1320 800 0 0 {name=l_NN19_b lab=vss}
T {q3_b stack of two, f3_b on top as in F1} 1280 845 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 960 0 0 {name=NN20 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 930 0 0 {name=l_NN20_d lab=f3_z}
C {lab_pin.sym} -20 960 0 0 {name=l_NN20_g lab=clk}
C {lab_pin.sym} 20 990 0 0 {name=l_NN20_s lab=vss}
C {lab_pin.sym} 20 960 0 0 {name=l_NN20_b lab=vss}
T {clocked foot, matched to NN19} -20 1005 0 0 0.15 0.15 {}
