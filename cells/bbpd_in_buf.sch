v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=fb}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=fb_b}
C {opin.sym} -300 -320 0 0 {name=p3 lab=inp}
C {opin.sym} -300 -280 0 0 {name=p4 lab=inn}
C {iopin.sym} -300 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=fb_b}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {input delay, 3 fins: one inverter delay cancels the detector aperture delay} 45 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=fb_b}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {input delay, matched to N1} 305 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=inn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {input delay, mirror of N1} 565 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=fb}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {input delay, mirror of N2} 825 40 0 0 0.15 0.15 {}
