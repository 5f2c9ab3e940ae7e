.subckt netlist_bsource a y vdd vss
Nmn1 y a vss vss nmos_lvt l=20n nfin=2 $ pull-down
b1 y vss i=1u*v(a) $ behavioural tail current
c1 y vss {0.15f*cap_scale} $ wire load
.ends
