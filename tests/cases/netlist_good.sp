.subckt netlist_good a y vdd vss
Nmp1 y a vdd vdd pmos_lvt l=20n nfin=2 $ two fins to match the pull-down
Nmn1 y a vss vss nmos_lvt l=20n nfin=2 $ two fins for a 5 ps edge
r1 y
+ yl {500*res_scale} $ series isolation
c1 yl vss { 2f * cap_scale } $ load stand-in
cw1 a vss {0.15f*cap_scale} ; wire load
.ends
