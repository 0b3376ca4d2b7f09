* core of four cells, two levels
.subckt top a b vdd vss
x1 a n1 vdd vss leaf
x2 n1 b vdd vss pair w=2
Nload b vss vss vss nmos_lvt l=20n nfin=1
C1 b vss 1f
.ends top
.subckt pair a b vdd vss w=1
xa a m vdd vss leaf
xb m b vdd vss leaf
.ends pair
.subckt leaf a y vdd vss
NP y a vdd vdd pmos_lvt l=20n nfin=2
NN y a vss vss nmos_lvt l=20n nfin=1
+ 
.ends leaf
.subckt lost a y vdd vss
x1 a y vdd vss nowhere
.ends lost
.subckt loop a y vdd vss
x1 a y vdd vss loop
.ends loop
