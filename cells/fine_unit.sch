v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=node}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=lo}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=hi}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=col}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=col_b}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=lo}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=col}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ctl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pass row r-1 while col is high, minimum size: only holds ctl} 45 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=lo}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=col_b}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=ctl}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {pass row r-1, pmos half of the gate} 305 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=hi}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=col_b}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=ctl}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {pass row r while col is low, minimum size} 565 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=hi}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=col}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=ctl}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {pass row r, pmos half of the gate} 825 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1040 0 0 0 {name=N5 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=ctl}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=node}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=ctl}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {the one capacitor device, 1 fin at 40n as in cap_unit} 1085 40 0 0 0.15 0.15 {}
