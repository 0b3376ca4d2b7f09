v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=inp}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=inn}
C {opin.sym} -300 -280 0 0 {name=p4 lab=outp}
C {opin.sym} -300 -240 0 0 {name=p5 lab=outn}
C {iopin.sym} -300 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 -160 0 0 {name=p7 lab=vss}
C {asap7/nfet.sym} 0 0 0 0 {name=N1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail, 8 fins: fast integration so the decision window is a few ps} 45 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 260 0 0 0 {name=N2 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=dp}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vss}
T {input pair, 12 fins: 12 mV sigma pair offset, and the load that sets the input delay to the aperture delay} 305 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 520 0 0 0 {name=N3 model=nmos_lvt l=20n nfin=12}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=dn}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=vss}
T {input pair, matched to N2} 565 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 0 0 0 {name=N4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=outp}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=dp}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=vss}
T {latch nmos, 4 fins: regeneration against 1 fF output load} 825 40 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 0 160 0 0 {name=N5 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 130 0 0 {name=l17 lab=outp}
C {lab_pin.sym} -20 160 0 0 {name=l18 lab=outn}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=dn}
C {lab_pin.sym} 20 160 0 0 {name=l20 lab=vss}
T {latch nmos, matched to N4} 45 200 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 160 0 0 {name=N6 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 280 130 0 0 {name=l21 lab=outn}
C {lab_pin.sym} 240 160 0 0 {name=l22 lab=outp}
C {lab_pin.sym} 280 190 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 280 160 0 0 {name=l24 lab=vdd}
T {latch pmos, 4 fins: restores the high side quickly} 305 200 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 160 0 0 {name=N7 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 540 130 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 500 160 0 0 {name=l26 lab=outn}
C {lab_pin.sym} 540 190 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 540 160 0 0 {name=l28 lab=vdd}
T {latch pmos, matched to N6} 565 200 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 780 160 0 0 {name=N8 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 800 130 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 760 160 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 800 190 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 800 160 0 0 {name=l32 lab=vdd}
T {output precharge, 2 fins: 2 ns of reset is ample} 825 200 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 0 320 0 0 {name=N9 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 290 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 320 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 20 350 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 20 320 0 0 {name=l36 lab=vdd}
T {output precharge, matched to N8} 45 360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 260 320 0 0 {name=N10 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 280 290 0 0 {name=l37 lab=dp}
C {lab_pin.sym} 240 320 0 0 {name=l38 lab=clk}
C {lab_pin.sym} 280 350 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 280 320 0 0 {name=l40 lab=vdd}
T {internal precharge, 2 fins: clears memory of the last decision} 305 360 0 0 0.15 0.15 {}
C {asap7/pfet.sym} 520 320 0 0 {name=N11 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 540 290 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 500 320 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 540 350 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 540 320 0 0 {name=l44 lab=vdd}
T {internal precharge, matched to N10} 565 360 0 0 0.15 0.15 {}
C {asap7/nfet.sym} 780 320 0 0 {name=N12 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 800 290 0 0 {name=l45 lab=dp}
C {lab_pin.sym} 760 320 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 800 350 0 0 {name=l47 lab=dn}
C {lab_pin.sym} 800 320 0 0 {name=l48 lab=vss}
T {always-on short, 1 fin: lets the losing side finish when its input turns off during regeneration} 825 360 0 0 0.15 0.15 {}
