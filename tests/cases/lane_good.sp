.subckt lane_good a y vdd vss
xfirst a mid vdd vss netlist_good
xsecond mid y vdd vss netlist_good
cmid mid vss {1f*cap_scale} $ net between blocks
rsense y ys {10*res_scale} $ sense
.ends
