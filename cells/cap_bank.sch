v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=node}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=coarse0}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=coarse1}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=coarse2}
C {ipin.sym} -300 -240 0 0 {name=p5 lab=coarse3}
C {ipin.sym} -300 -200 0 0 {name=p6 lab=mid0}
C {ipin.sym} -300 -160 0 0 {name=p7 lab=mid1}
C {ipin.sym} -300 -120 0 0 {name=p8 lab=mid2}
C {iopin.sym} -300 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p10 lab=vss}
C {asap7/pfet.sym} 0 0 0 0 {name=N1 model=pmos_lvt l=40n nfin=23}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=coarse0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=node}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=coarse0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {coarse bit 0, 1 x 23 fins: a band step is 23 of the 36 mid and fine fins on the node, for near 36% overlap} 45 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 0 0 0 {name=N2 model=pmos_lvt l=40n nfin=46}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=coarse1}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=node}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=coarse1}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vdd}
T {coarse bit 1, 2 x 23 fins: a band step is 23 of the 36 mid and fine fins on the node, for near 36% overlap} 305 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 0 0 0 {name=N3 model=pmos_lvt l=40n nfin=92}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=coarse2}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=node}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=coarse2}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vdd}
T {coarse bit 2, 4 x 23 fins: a band step is 23 of the 36 mid and fine fins on the node, for near 36% overlap} 565 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 0 0 0 {name=N4 model=pmos_lvt l=40n nfin=184}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=coarse3}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=node}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=coarse3}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vdd}
T {coarse bit 3, 8 x 23 fins: a band step is 23 of the 36 mid and fine fins on the node, for near 36% overlap} 825 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1040 0 0 0 {name=N5 model=pmos_lvt l=40n nfin=4}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=mid0}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=node}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=mid0}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=vdd}
T {mid bit 0, 1 x 4 fins: a mid step is 4 fine units on every node, under 30 MHz} 1085 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1300 0 0 0 {name=N6 model=pmos_lvt l=40n nfin=8}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=mid1}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=node}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=mid1}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=vdd}
T {mid bit 1, 2 x 4 fins: a mid step is 4 fine units on every node, under 30 MHz} 1345 40 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 1560 0 0 0 {name=N7 model=pmos_lvt l=40n nfin=16}
C {lab_pin.sym} 1580 -30 0 0 {name=l25 lab=mid2}
C {lab_pin.sym} 1540 0 0 0 {name=l26 lab=node}
C {lab_pin.sym} 1580 30 0 0 {name=l27 lab=mid2}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=vdd}
T {mid bit 2, 4 x 4 fins: a mid step is 4 fine units on every node, under 30 MHz} 1605 40 0 0 0.15 0.15 {}
