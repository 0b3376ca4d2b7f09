v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -600 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -560 0 0 {name=p2 lab=ab}
C {opin.sym} -300 -520 0 0 {name=p3 lab=y}
C {opin.sym} -300 -480 0 0 {name=p4 lab=yb}
C {ipin.sym} -300 -440 0 0 {name=p5 lab=pvt0}
C {ipin.sym} -300 -400 0 0 {name=p6 lab=pvt1}
C {ipin.sym} -300 -360 0 0 {name=p7 lab=pvt2}
C {ipin.sym} -300 -320 0 0 {name=p8 lab=pvt_b0}
C {ipin.sym} -300 -280 0 0 {name=p9 lab=pvt_b1}
C {ipin.sym} -300 -240 0 0 {name=p10 lab=pvt_b2}
C {iopin.sym} -300 -200 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p12 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=y}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {driver, fixed part: the weakest setting, low enough for 3.5 GHz at the fast corner} 45 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=y}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=a}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
C {asap7/pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=y}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=a}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=sp_dy0}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {driver leg of 4 fins, enabled by pvt0; 4 of 16 is a first step of 1.2} 565 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=sp_dy0}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=pvt_b0}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {source switch at twice the leg's fins and 20 nm: the leg keeps about 80% of its drive} 825 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 1040 0 0 0 {name=N5 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=sn_dy0}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vss}
C {asap7/nfet.sym} 1300 0 0 0 {name=N6 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=sn_dy0}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=pvt0}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vss}
C {asap7/pfet.sym} 1560 0 0 0 {name=N7 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=y}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=a}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=sp_dy1}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {driver leg of 8 fins, enabled by pvt1} 1605 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1820 0 0 0 {name=N8 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1840 -30 0 0 {name=l29 lab=sp_dy1}
C {lab_pin.sym} 1800 0 0 0 {name=l30 lab=pvt_b1}
C {lab_pin.sym} 1840 30 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 1840 0 0 0 {name=l32 lab=vdd}
C {asap7/nfet.sym} 2080 0 0 0 {name=N9 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2100 -30 0 0 {name=l33 lab=y}
C {lab_pin.sym} 2060 0 0 0 {name=l34 lab=a}
C {lab_pin.sym} 2100 30 0 0 {name=l35 lab=sn_dy1}
C {lab_pin.sym} 2100 0 0 0 {name=l36 lab=vss}
C {asap7/nfet.sym} 2340 0 0 0 {name=N10 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2360 -30 0 0 {name=l37 lab=sn_dy1}
C {lab_pin.sym} 2320 0 0 0 {name=l38 lab=pvt1}
C {lab_pin.sym} 2360 30 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l40 lab=vss}
C {asap7/pfet.sym} 2600 0 0 0 {name=N11 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2620 -30 0 0 {name=l41 lab=y}
C {lab_pin.sym} 2580 0 0 0 {name=l42 lab=a}
C {lab_pin.sym} 2620 30 0 0 {name=l43 lab=sp_dy2}
C {lab_pin.sym} 2620 0 0 0 {name=l44 lab=vdd}
T {driver leg of 16 fins, enabled by pvt2} 2645 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2860 0 0 0 {name=N12 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2880 -30 0 0 {name=l45 lab=sp_dy2}
C {lab_pin.sym} 2840 0 0 0 {name=l46 lab=pvt_b2}
C {lab_pin.sym} 2880 30 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2880 0 0 0 {name=l48 lab=vdd}
C {asap7/nfet.sym} 3120 0 0 0 {name=N13 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3140 -30 0 0 {name=l49 lab=y}
C {lab_pin.sym} 3100 0 0 0 {name=l50 lab=a}
C {lab_pin.sym} 3140 30 0 0 {name=l51 lab=sn_dy2}
C {lab_pin.sym} 3140 0 0 0 {name=l52 lab=vss}
C {asap7/nfet.sym} 3380 0 0 0 {name=N14 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3400 -30 0 0 {name=l53 lab=sn_dy2}
C {lab_pin.sym} 3360 0 0 0 {name=l54 lab=pvt2}
C {lab_pin.sym} 3400 30 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 3400 0 0 0 {name=l56 lab=vss}
C {asap7/pfet.sym} 0 200 0 0 {name=N15 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 20 170 0 0 {name=l57 lab=yb}
C {lab_pin.sym} -20 200 0 0 {name=l58 lab=ab}
C {lab_pin.sym} 20 230 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 20 200 0 0 {name=l60 lab=vdd}
C {asap7/nfet.sym} 260 200 0 0 {name=N16 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 280 170 0 0 {name=l61 lab=yb}
C {lab_pin.sym} 240 200 0 0 {name=l62 lab=ab}
C {lab_pin.sym} 280 230 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l64 lab=vss}
C {asap7/pfet.sym} 520 200 0 0 {name=N17 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 540 170 0 0 {name=l65 lab=yb}
C {lab_pin.sym} 500 200 0 0 {name=l66 lab=ab}
C {lab_pin.sym} 540 230 0 0 {name=l67 lab=sp_dyb0}
C {lab_pin.sym} 540 200 0 0 {name=l68 lab=vdd}
C {asap7/pfet.sym} 780 200 0 0 {name=N18 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 800 170 0 0 {name=l69 lab=sp_dyb0}
C {lab_pin.sym} 760 200 0 0 {name=l70 lab=pvt_b0}
C {lab_pin.sym} 800 230 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 800 200 0 0 {name=l72 lab=vdd}
C {asap7/nfet.sym} 1040 200 0 0 {name=N19 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1060 170 0 0 {name=l73 lab=yb}
C {lab_pin.sym} 1020 200 0 0 {name=l74 lab=ab}
C {lab_pin.sym} 1060 230 0 0 {name=l75 lab=sn_dyb0}
C {lab_pin.sym} 1060 200 0 0 {name=l76 lab=vss}
C {asap7/nfet.sym} 1300 200 0 0 {name=N20 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1320 170 0 0 {name=l77 lab=sn_dyb0}
C {lab_pin.sym} 1280 200 0 0 {name=l78 lab=pvt0}
C {lab_pin.sym} 1320 230 0 0 {name=l79 lab=vss}
C {lab_pin.sym} 1320 200 0 0 {name=l80 lab=vss}
C {asap7/pfet.sym} 1560 200 0 0 {name=N21 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1580 170 0 0 {name=l81 lab=yb}
C {lab_pin.sym} 1540 200 0 0 {name=l82 lab=ab}
C {lab_pin.sym} 1580 230 0 0 {name=l83 lab=sp_dyb1}
C {lab_pin.sym} 1580 200 0 0 {name=l84 lab=vdd}
C {asap7/pfet.sym} 1820 200 0 0 {name=N22 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1840 170 0 0 {name=l85 lab=sp_dyb1}
C {lab_pin.sym} 1800 200 0 0 {name=l86 lab=pvt_b1}
C {lab_pin.sym} 1840 230 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1840 200 0 0 {name=l88 lab=vdd}
C {asap7/nfet.sym} 2080 200 0 0 {name=N23 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2100 170 0 0 {name=l89 lab=yb}
C {lab_pin.sym} 2060 200 0 0 {name=l90 lab=ab}
C {lab_pin.sym} 2100 230 0 0 {name=l91 lab=sn_dyb1}
C {lab_pin.sym} 2100 200 0 0 {name=l92 lab=vss}
C {asap7/nfet.sym} 2340 200 0 0 {name=N24 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2360 170 0 0 {name=l93 lab=sn_dyb1}
C {lab_pin.sym} 2320 200 0 0 {name=l94 lab=pvt1}
C {lab_pin.sym} 2360 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2360 200 0 0 {name=l96 lab=vss}
C {asap7/pfet.sym} 2600 200 0 0 {name=N25 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 2620 170 0 0 {name=l97 lab=yb}
C {lab_pin.sym} 2580 200 0 0 {name=l98 lab=ab}
C {lab_pin.sym} 2620 230 0 0 {name=l99 lab=sp_dyb2}
C {lab_pin.sym} 2620 200 0 0 {name=l100 lab=vdd}
C {asap7/pfet.sym} 2860 200 0 0 {name=N26 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2880 170 0 0 {name=l101 lab=sp_dyb2}
C {lab_pin.sym} 2840 200 0 0 {name=l102 lab=pvt_b2}
C {lab_pin.sym} 2880 230 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2880 200 0 0 {name=l104 lab=vdd}
C {asap7/nfet.sym} 3120 200 0 0 {name=N27 model=nmos_lvt l=40n nfin=16}
C {lab_pin.sym} 3140 170 0 0 {name=l105 lab=yb}
C {lab_pin.sym} 3100 200 0 0 {name=l106 lab=ab}
C {lab_pin.sym} 3140 230 0 0 {name=l107 lab=sn_dyb2}
C {lab_pin.sym} 3140 200 0 0 {name=l108 lab=vss}
C {asap7/nfet.sym} 3380 200 0 0 {name=N28 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 3400 170 0 0 {name=l109 lab=sn_dyb2}
C {lab_pin.sym} 3360 200 0 0 {name=l110 lab=pvt2}
C {lab_pin.sym} 3400 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 3400 200 0 0 {name=l112 lab=vss}
C {asap7/pfet.sym} 0 400 0 0 {name=N29 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 370 0 0 {name=l113 lab=y}
C {lab_pin.sym} -20 400 0 0 {name=l114 lab=yb}
C {lab_pin.sym} 20 430 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} 20 400 0 0 {name=l116 lab=vdd}
T {cross-coupled, fixed part: half the driver, holds antiphase at every setting} 45 440 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 400 0 0 {name=N30 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 280 370 0 0 {name=l117 lab=y}
C {lab_pin.sym} 240 400 0 0 {name=l118 lab=yb}
C {lab_pin.sym} 280 430 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l120 lab=vss}
C {asap7/pfet.sym} 520 400 0 0 {name=N31 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 540 370 0 0 {name=l121 lab=y}
C {lab_pin.sym} 500 400 0 0 {name=l122 lab=yb}
C {lab_pin.sym} 540 430 0 0 {name=l123 lab=sp_xy0}
C {lab_pin.sym} 540 400 0 0 {name=l124 lab=vdd}
T {cross-coupled leg, half the driver leg beside it, so the ratio holds at every setting} 565 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 400 0 0 {name=N32 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 370 0 0 {name=l125 lab=sp_xy0}
C {lab_pin.sym} 760 400 0 0 {name=l126 lab=pvt_b0}
C {lab_pin.sym} 800 430 0 0 {name=l127 lab=vdd}
C {lab_pin.sym} 800 400 0 0 {name=l128 lab=vdd}
C {asap7/nfet.sym} 1040 400 0 0 {name=N33 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1060 370 0 0 {name=l129 lab=y}
C {lab_pin.sym} 1020 400 0 0 {name=l130 lab=yb}
C {lab_pin.sym} 1060 430 0 0 {name=l131 lab=sn_xy0}
C {lab_pin.sym} 1060 400 0 0 {name=l132 lab=vss}
C {asap7/nfet.sym} 1300 400 0 0 {name=N34 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 370 0 0 {name=l133 lab=sn_xy0}
C {lab_pin.sym} 1280 400 0 0 {name=l134 lab=pvt0}
C {lab_pin.sym} 1320 430 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 1320 400 0 0 {name=l136 lab=vss}
C {asap7/pfet.sym} 1560 400 0 0 {name=N35 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1580 370 0 0 {name=l137 lab=y}
C {lab_pin.sym} 1540 400 0 0 {name=l138 lab=yb}
C {lab_pin.sym} 1580 430 0 0 {name=l139 lab=sp_xy1}
C {lab_pin.sym} 1580 400 0 0 {name=l140 lab=vdd}
T {cross-coupled leg, as the 2-fin leg} 1605 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1820 400 0 0 {name=N36 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1840 370 0 0 {name=l141 lab=sp_xy1}
C {lab_pin.sym} 1800 400 0 0 {name=l142 lab=pvt_b1}
C {lab_pin.sym} 1840 430 0 0 {name=l143 lab=vdd}
C {lab_pin.sym} 1840 400 0 0 {name=l144 lab=vdd}
C {asap7/nfet.sym} 2080 400 0 0 {name=N37 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2100 370 0 0 {name=l145 lab=y}
C {lab_pin.sym} 2060 400 0 0 {name=l146 lab=yb}
C {lab_pin.sym} 2100 430 0 0 {name=l147 lab=sn_xy1}
C {lab_pin.sym} 2100 400 0 0 {name=l148 lab=vss}
C {asap7/nfet.sym} 2340 400 0 0 {name=N38 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2360 370 0 0 {name=l149 lab=sn_xy1}
C {lab_pin.sym} 2320 400 0 0 {name=l150 lab=pvt1}
C {lab_pin.sym} 2360 430 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 2360 400 0 0 {name=l152 lab=vss}
C {asap7/pfet.sym} 2600 400 0 0 {name=N39 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2620 370 0 0 {name=l153 lab=y}
C {lab_pin.sym} 2580 400 0 0 {name=l154 lab=yb}
C {lab_pin.sym} 2620 430 0 0 {name=l155 lab=sp_xy2}
C {lab_pin.sym} 2620 400 0 0 {name=l156 lab=vdd}
T {cross-coupled leg, as the 2-fin leg} 2645 440 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 2860 400 0 0 {name=N40 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2880 370 0 0 {name=l157 lab=sp_xy2}
C {lab_pin.sym} 2840 400 0 0 {name=l158 lab=pvt_b2}
C {lab_pin.sym} 2880 430 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 2880 400 0 0 {name=l160 lab=vdd}
C {asap7/nfet.sym} 3120 400 0 0 {name=N41 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3140 370 0 0 {name=l161 lab=y}
C {lab_pin.sym} 3100 400 0 0 {name=l162 lab=yb}
C {lab_pin.sym} 3140 430 0 0 {name=l163 lab=sn_xy2}
C {lab_pin.sym} 3140 400 0 0 {name=l164 lab=vss}
C {asap7/nfet.sym} 3380 400 0 0 {name=N42 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3400 370 0 0 {name=l165 lab=sn_xy2}
C {lab_pin.sym} 3360 400 0 0 {name=l166 lab=pvt2}
C {lab_pin.sym} 3400 430 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 3400 400 0 0 {name=l168 lab=vss}
C {asap7/pfet.sym} 0 600 0 0 {name=N43 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 20 570 0 0 {name=l169 lab=yb}
C {lab_pin.sym} -20 600 0 0 {name=l170 lab=y}
C {lab_pin.sym} 20 630 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l172 lab=vdd}
C {asap7/nfet.sym} 260 600 0 0 {name=N44 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 280 570 0 0 {name=l173 lab=yb}
C {lab_pin.sym} 240 600 0 0 {name=l174 lab=y}
C {lab_pin.sym} 280 630 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 280 600 0 0 {name=l176 lab=vss}
C {asap7/pfet.sym} 520 600 0 0 {name=N45 model=pmos_lvt l=40n nfin=2}
C {lab_pin.sym} 540 570 0 0 {name=l177 lab=yb}
C {lab_pin.sym} 500 600 0 0 {name=l178 lab=y}
C {lab_pin.sym} 540 630 0 0 {name=l179 lab=sp_xyb0}
C {lab_pin.sym} 540 600 0 0 {name=l180 lab=vdd}
C {asap7/pfet.sym} 780 600 0 0 {name=N46 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 570 0 0 {name=l181 lab=sp_xyb0}
C {lab_pin.sym} 760 600 0 0 {name=l182 lab=pvt_b0}
C {lab_pin.sym} 800 630 0 0 {name=l183 lab=vdd}
C {lab_pin.sym} 800 600 0 0 {name=l184 lab=vdd}
C {asap7/nfet.sym} 1040 600 0 0 {name=N47 model=nmos_lvt l=40n nfin=2}
C {lab_pin.sym} 1060 570 0 0 {name=l185 lab=yb}
C {lab_pin.sym} 1020 600 0 0 {name=l186 lab=y}
C {lab_pin.sym} 1060 630 0 0 {name=l187 lab=sn_xyb0}
C {lab_pin.sym} 1060 600 0 0 {name=l188 lab=vss}
C {asap7/nfet.sym} 1300 600 0 0 {name=N48 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1320 570 0 0 {name=l189 lab=sn_xyb0}
C {lab_pin.sym} 1280 600 0 0 {name=l190 lab=pvt0}
C {lab_pin.sym} 1320 630 0 0 {name=l191 lab=vss}
C {lab_pin.sym} 1320 600 0 0 {name=l192 lab=vss}
C {asap7/pfet.sym} 1560 600 0 0 {name=N49 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1580 570 0 0 {name=l193 lab=yb}
C {lab_pin.sym} 1540 600 0 0 {name=l194 lab=y}
C {lab_pin.sym} 1580 630 0 0 {name=l195 lab=sp_xyb1}
C {lab_pin.sym} 1580 600 0 0 {name=l196 lab=vdd}
C {asap7/pfet.sym} 1820 600 0 0 {name=N50 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1840 570 0 0 {name=l197 lab=sp_xyb1}
C {lab_pin.sym} 1800 600 0 0 {name=l198 lab=pvt_b1}
C {lab_pin.sym} 1840 630 0 0 {name=l199 lab=vdd}
C {lab_pin.sym} 1840 600 0 0 {name=l200 lab=vdd}
C {asap7/nfet.sym} 2080 600 0 0 {name=N51 model=nmos_lvt l=40n nfin=4}
C {lab_pin.sym} 2100 570 0 0 {name=l201 lab=yb}
C {lab_pin.sym} 2060 600 0 0 {name=l202 lab=y}
C {lab_pin.sym} 2100 630 0 0 {name=l203 lab=sn_xyb1}
C {lab_pin.sym} 2100 600 0 0 {name=l204 lab=vss}
C {asap7/nfet.sym} 2340 600 0 0 {name=N52 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2360 570 0 0 {name=l205 lab=sn_xyb1}
C {lab_pin.sym} 2320 600 0 0 {name=l206 lab=pvt1}
C {lab_pin.sym} 2360 630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 2360 600 0 0 {name=l208 lab=vss}
C {asap7/pfet.sym} 2600 600 0 0 {name=N53 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 2620 570 0 0 {name=l209 lab=yb}
C {lab_pin.sym} 2580 600 0 0 {name=l210 lab=y}
C {lab_pin.sym} 2620 630 0 0 {name=l211 lab=sp_xyb2}
C {lab_pin.sym} 2620 600 0 0 {name=l212 lab=vdd}
C {asap7/pfet.sym} 2860 600 0 0 {name=N54 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2880 570 0 0 {name=l213 lab=sp_xyb2}
C {lab_pin.sym} 2840 600 0 0 {name=l214 lab=pvt_b2}
C {lab_pin.sym} 2880 630 0 0 {name=l215 lab=vdd}
C {lab_pin.sym} 2880 600 0 0 {name=l216 lab=vdd}
C {asap7/nfet.sym} 3120 600 0 0 {name=N55 model=nmos_lvt l=40n nfin=8}
C {lab_pin.sym} 3140 570 0 0 {name=l217 lab=yb}
C {lab_pin.sym} 3100 600 0 0 {name=l218 lab=y}
C {lab_pin.sym} 3140 630 0 0 {name=l219 lab=sn_xyb2}
C {lab_pin.sym} 3140 600 0 0 {name=l220 lab=vss}
C {asap7/nfet.sym} 3380 600 0 0 {name=N56 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 3400 570 0 0 {name=l221 lab=sn_xyb2}
C {lab_pin.sym} 3360 600 0 0 {name=l222 lab=pvt2}
C {lab_pin.sym} 3400 630 0 0 {name=l223 lab=vss}
C {lab_pin.sym} 3400 600 0 0 {name=l224 lab=vss}
