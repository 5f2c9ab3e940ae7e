.subckt ser_2to1 d0 d1 clk q vdd vss

* CLOCK PHASES
Nmp_clk_n clk_n clk vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: 12 clocked gates, edge near 5 ps
Nmn_clk_n clk_n clk vss vss nmos_lvt l=20n nfin=3 $ matched to its pull-up
Nmp_clk_p clk_p clk_n vdd vdd pmos_lvt l=20n nfin=3 $ same load as clk_n
Nmn_clk_p clk_p clk_n vss vss nmos_lvt l=20n nfin=3 $ matched to its pull-up

* D0 LATCH, OPEN WHILE CLK IS HIGH
Nmp_first_in first_up d0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles a 0.3 fF node well inside the half cycle
Nmp_first_ck first_n clk_n first_up vdd pmos_lvt l=20n nfin=2 $ series with the data device
Nmn_first_ck first_n clk_p first_dn vss nmos_lvt l=20n nfin=2 $ series with the data device
Nmn_first_in first_dn d0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: settles a 0.3 fF node well inside the half cycle
Nmp_first first first_n vdd vdd pmos_lvt l=20n nfin=2 $ drives the keeper and one mux branch
Nmn_first first first_n vss vss nmos_lvt l=20n nfin=2 $ matched to its pull-up
Nmp_first_kin first_kup first vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmp_first_kck first_n clk_p first_kup vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_first_kck first_n clk_n first_kdn vss nmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_first_kin first_kdn first vss vss nmos_lvt l=20n nfin=1 $ keeper, weakest size

* D1 LATCH, OPEN WHILE CLK IS HIGH
Nmp_second_in second_up d1 vdd vdd pmos_lvt l=20n nfin=2 $ as the d0 latch
Nmp_second_ck second_n clk_n second_up vdd pmos_lvt l=20n nfin=2 $ as the d0 latch
Nmn_second_ck second_n clk_p second_dn vss nmos_lvt l=20n nfin=2 $ as the d0 latch
Nmn_second_in second_dn d1 vss vss nmos_lvt l=20n nfin=2 $ as the d0 latch
Nmp_second second second_n vdd vdd pmos_lvt l=20n nfin=2 $ drives the keeper and the hold latch
Nmn_second second second_n vss vss nmos_lvt l=20n nfin=2 $ matched to its pull-up
Nmp_second_kin second_kup second vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmp_second_kck second_n clk_p second_kup vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_second_kck second_n clk_n second_kdn vss nmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_second_kin second_kdn second vss vss nmos_lvt l=20n nfin=1 $ keeper, weakest size

* D1 HOLD LATCH, OPEN WHILE CLK IS LOW
Nmp_late_in late_up second vdd vdd pmos_lvt l=20n nfin=2 $ as the input latches
Nmp_late_ck late_n clk_p late_up vdd pmos_lvt l=20n nfin=2 $ as the input latches
Nmn_late_ck late_n clk_n late_dn vss nmos_lvt l=20n nfin=2 $ as the input latches
Nmn_late_in late_dn second vss vss nmos_lvt l=20n nfin=2 $ as the input latches
Nmp_late late late_n vdd vdd pmos_lvt l=20n nfin=2 $ drives the keeper and one mux branch
Nmn_late late late_n vss vss nmos_lvt l=20n nfin=2 $ matched to its pull-up
Nmp_late_kin late_kup late vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmp_late_kck late_n clk_n late_kup vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_late_kck late_n clk_p late_kdn vss nmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_late_kin late_kdn late vss vss nmos_lvt l=20n nfin=1 $ keeper, weakest size

* OUTPUT MUX
* The d0 bit is passed while clk is low and the d1 bit while clk is high, each from a latch
* that is closed for that half cycle, so q changes only on clock edges.
Nmp_mux0_in mux0_up first vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: mux node settles in about 5 ps
Nmp_mux0_ck mux_n clk_p mux0_up vdd pmos_lvt l=20n nfin=3 $ series with the data device
Nmn_mux0_ck mux_n clk_n mux0_dn vss nmos_lvt l=20n nfin=3 $ series with the data device
Nmn_mux0_in mux0_dn first vss vss nmos_lvt l=20n nfin=3 $ 3 fins: mux node settles in about 5 ps
Nmp_mux1_in mux1_up late vdd vdd pmos_lvt l=20n nfin=3 $ as the d0 branch
Nmp_mux1_ck mux_n clk_n mux1_up vdd pmos_lvt l=20n nfin=3 $ as the d0 branch
Nmn_mux1_ck mux_n clk_p mux1_dn vss nmos_lvt l=20n nfin=3 $ as the d0 branch
Nmn_mux1_in mux1_dn late vss vss nmos_lvt l=20n nfin=3 $ as the d0 branch
Nmp_out q mux_n vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edge into the 4:1 input and 1 fF wire
Nmn_out q mux_n vss vss nmos_lvt l=20n nfin=4 $ matched to its pull-up

* WIRE LOADS
cw_clk_n clk_n vss {0.15f*cap_scale} $ local wire
cw_clk_p clk_p vss {0.15f*cap_scale} $ local wire
cw_first_up first_up vss {0.15f*cap_scale} $ local wire
cw_first_dn first_dn vss {0.15f*cap_scale} $ local wire
cw_first_n first_n vss {0.15f*cap_scale} $ local wire
cw_first first vss {0.15f*cap_scale} $ local wire
cw_first_kup first_kup vss {0.15f*cap_scale} $ local wire
cw_first_kdn first_kdn vss {0.15f*cap_scale} $ local wire
cw_second_up second_up vss {0.15f*cap_scale} $ local wire
cw_second_dn second_dn vss {0.15f*cap_scale} $ local wire
cw_second_n second_n vss {0.15f*cap_scale} $ local wire
cw_second second vss {0.15f*cap_scale} $ local wire
cw_second_kup second_kup vss {0.15f*cap_scale} $ local wire
cw_second_kdn second_kdn vss {0.15f*cap_scale} $ local wire
cw_late_up late_up vss {0.15f*cap_scale} $ local wire
cw_late_dn late_dn vss {0.15f*cap_scale} $ local wire
cw_late_n late_n vss {0.15f*cap_scale} $ local wire
cw_late late vss {0.15f*cap_scale} $ local wire
cw_late_kup late_kup vss {0.15f*cap_scale} $ local wire
cw_late_kdn late_kdn vss {0.15f*cap_scale} $ local wire
cw_mux0_up mux0_up vss {0.15f*cap_scale} $ local wire
cw_mux0_dn mux0_dn vss {0.15f*cap_scale} $ local wire
cw_mux1_up mux1_up vss {0.15f*cap_scale} $ local wire
cw_mux1_dn mux1_dn vss {0.15f*cap_scale} $ local wire
cw_mux_n mux_n vss {0.15f*cap_scale} $ local wire
.ends
