v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=in}
C {opin.sym} -300 -360 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -280 0 0 {name=p4 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=mid}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {first stage, 4 fins: light load on the pad buffer} 45 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=in}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {first stage, equal fins since lvt pmos and nmos are near equal} 305 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=out}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=mid}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {output stage, 16 fins at fanout 4: sharp edge into detector clock, RSS data and logic clock} 565 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=out}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=mid}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {output stage, 16 fins} 825 40 0 0 0.15 0.15 {}
