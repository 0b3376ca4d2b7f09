v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=s_n}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=r_n}
C {opin.sym} -300 -320 0 0 {name=p3 lab=q}
C {opin.sym} -300 -280 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=set}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input inverter, 2 fins: same load on both detector outputs whatever the latch holds} 45 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=set}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=s_n}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {input inverter} 305 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=reset}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=r_n}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {input inverter, mirror of N1} 565 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=reset}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=r_n}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {input inverter, mirror of N2} 825 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 160 0 0 {name=N5 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=pq}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=reset}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vdd}
T {NOR stack, 3 fins each: two in series against the 2-fin pull-downs} 45 200 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 160 0 0 {name=N6 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 130 0 0 {name=l21 lab=q}
C {lab_pin.sym} 240 160 0 0 {name=l22 lab=qb}
C {lab_pin.sym} 280 190 0 0 {name=l23 lab=pq}
C {lab_pin.sym} 280 160 0 0 {name=l24 lab=vdd}
T {NOR stack, feedback nearest the output} 305 200 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 160 0 0 {name=N7 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 130 0 0 {name=l25 lab=q}
C {lab_pin.sym} 500 160 0 0 {name=l26 lab=reset}
C {lab_pin.sym} 540 190 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 540 160 0 0 {name=l28 lab=vss}
T {reset pull-down, 2 fins} 565 200 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 160 0 0 {name=N8 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 130 0 0 {name=l29 lab=q}
C {lab_pin.sym} 760 160 0 0 {name=l30 lab=qb}
C {lab_pin.sym} 800 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 800 160 0 0 {name=l32 lab=vss}
T {hold pull-down, 2 fins} 825 200 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 320 0 0 {name=N9 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=pqb}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=set}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {NOR stack, mirror of N5} 45 360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 320 0 0 {name=N10 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 290 0 0 {name=l37 lab=qb}
C {lab_pin.sym} 240 320 0 0 {name=l38 lab=q}
C {lab_pin.sym} 280 350 0 0 {name=l39 lab=pqb}
C {lab_pin.sym} 280 320 0 0 {name=l40 lab=vdd}
T {NOR stack, mirror of N6} 305 360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 320 0 0 {name=N11 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 290 0 0 {name=l41 lab=qb}
C {lab_pin.sym} 500 320 0 0 {name=l42 lab=set}
C {lab_pin.sym} 540 350 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 540 320 0 0 {name=l44 lab=vss}
T {set pull-down, mirror of N7} 565 360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 320 0 0 {name=N12 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 290 0 0 {name=l45 lab=qb}
C {lab_pin.sym} 760 320 0 0 {name=l46 lab=q}
C {lab_pin.sym} 800 350 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 800 320 0 0 {name=l48 lab=vss}
T {hold pull-down, mirror of N8} 825 360 0 0 0.15 0.15 {}
