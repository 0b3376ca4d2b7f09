v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=node}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=hold_n}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=hold_p}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_slvt l=20n nfin=32}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=node}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=hold_n}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {pulls the node low while held, 32 fins at 20n overcome the stage drivers; off and identical on every node} 45 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 0 0 0 {name=N2 model=pmos_slvt l=20n nfin=32}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=node}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=hold_p}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {pulls the node high while held, as N1} 305 40 0 0 0.15 0.15 {}
