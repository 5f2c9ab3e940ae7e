.subckt netlist_plain_cap a y vdd vss
Nmp1 y a vdd vdd pmos_lvt l=20n nfin=2 $ pull-up
Nmn1 y a vss vss nmos_lvt l=20n nfin=2 $ pull-down
c1 y vss 10f $ load
.ends
