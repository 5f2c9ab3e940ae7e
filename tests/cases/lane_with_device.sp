.subckt lane_with_device a y vdd vss
xfirst a mid vdd vss netlist_good
Nmn1 y mid vss vss nmos_lvt l=20n nfin=2 $ glue inverter half
vsense y ys 0 $ current probe
.ends
