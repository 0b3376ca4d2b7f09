v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=node}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=ctl}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ctl}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=node}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ctl}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {the one capacitor device, 1 fin at 40n: inverted channel with ctl high, about 45 aF more than with ctl low} 45 40 0 0 0.15 0.15 {}
