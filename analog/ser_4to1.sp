.subckt ser_4to1_flop d clk clk_n q vdd vss

* MASTER, OPEN WHILE CLK IS LOW
Nmn_master_pass d clk_n master vss nmos_lvt l=20n nfin=2 $ 2 fins: fills the master in a few ps
Nmp_master_pass d clk master vdd pmos_lvt l=20n nfin=2 $ matched to the NMOS half
Nmp_master master_n master vdd vdd pmos_lvt l=20n nfin=2 $ drives the slave pass gate
Nmn_master master_n master vss vss nmos_lvt l=20n nfin=2 $ matched to its pull-up
Nmp_master_kin master_kup master_n vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmp_master_kck master clk_n master_kup vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_master_kck master clk master_kdn vss nmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_master_kin master_kdn master_n vss vss nmos_lvt l=20n nfin=1 $ keeper, weakest size

* SLAVE, OPEN WHILE CLK IS HIGH
Nmn_slave_pass master_n clk slave vss nmos_lvt l=20n nfin=2 $ 2 fins: clock to q near 10 ps
Nmp_slave_pass master_n clk_n slave vdd pmos_lvt l=20n nfin=2 $ matched to the NMOS half
Nmp_slave q slave vdd vdd pmos_lvt l=20n nfin=2 $ drives a data driver or the next flop
Nmn_slave q slave vss vss nmos_lvt l=20n nfin=2 $ matched to its pull-up
Nmp_slave_kin slave_kup q vdd vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmp_slave_kck slave clk slave_kup vdd pmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_slave_kck slave clk_n slave_kdn vss nmos_lvt l=20n nfin=1 $ keeper, weakest size
Nmn_slave_kin slave_kdn q vss vss nmos_lvt l=20n nfin=1 $ keeper, weakest size

* WIRE LOADS
cw_master master vss {0.15f*cap_scale} $ local wire
cw_master_n master_n vss {0.15f*cap_scale} $ local wire
cw_master_kup master_kup vss {0.15f*cap_scale} $ local wire
cw_master_kdn master_kdn vss {0.15f*cap_scale} $ local wire
cw_slave slave vss {0.15f*cap_scale} $ local wire
cw_slave_kup slave_kup vss {0.15f*cap_scale} $ local wire
cw_slave_kdn slave_kdn vss {0.15f*cap_scale} $ local wire
.ends

.subckt ser_4to1 d3 d2 d1 d0 ck3 ck2 ck1 ck0 q vdd vss

* FLOP CLOCKS
* ck1 and ck3 are complementary, so each inverted copy serves as the other phase.
Nmp_ck3_local ck3_local ck1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: 24 clocked gates of the six flops
Nmn_ck3_local ck3_local ck1 vss vss nmos_lvt l=20n nfin=4 $ matched to its pull-up
Nmp_ck1_local ck1_local ck3 vdd vdd pmos_lvt l=20n nfin=4 $ same load as ck3_local
Nmn_ck1_local ck1_local ck3 vss vss nmos_lvt l=20n nfin=4 $ matched to its pull-up

* PHASE LOAD BALANCE
* These inverters drive nothing. They give ck0 and ck2 the same pin load as ck1 and ck3 to keep
* the four select windows equal.
Nmp_ck0_dummy ck0_dummy ck0 vdd vdd pmos_lvt l=20n nfin=4 $ same as the flop clock inverters
Nmn_ck0_dummy ck0_dummy ck0 vss vss nmos_lvt l=20n nfin=4 $ same as the flop clock inverters
Nmp_ck2_dummy ck2_dummy ck2 vdd vdd pmos_lvt l=20n nfin=4 $ same as the flop clock inverters
Nmn_ck2_dummy ck2_dummy ck2 vss vss nmos_lvt l=20n nfin=4 $ same as the flop clock inverters

* RETIMING ON CK3
xflop_early0 d0 ck3_local ck1_local early0 vdd vss ser_4to1_flop
xflop_early1 d1 ck3_local ck1_local early1 vdd vss ser_4to1_flop
xflop_early2 d2 ck3_local ck1_local early2 vdd vss ser_4to1_flop
xflop_early3 d3 ck3_local ck1_local early3 vdd vss ser_4to1_flop

* SECOND RETIMING OF STREAMS 2 AND 3 ON CK1
xflop_late2 early2 ck1_local ck3_local late2 vdd vss ser_4to1_flop
xflop_late3 early3 ck1_local ck3_local late3 vdd vss ser_4to1_flop

* SELECT WINDOWS
* Window k is the UI between the rising edges of ck(k) and ck(k+1), while ck(k) and ck(k-1) are
* both high. Each gate sees only clocks, so its edges carry no data history.
Nmn_window0_a window0_n ck0 window0_mid vss nmos_lvt l=20n nfin=3 $ 3 fins: window edge near 6 ps into the pass gate
Nmn_window0_b window0_mid ck3 vss vss nmos_lvt l=20n nfin=3 $ as the top device
Nmp_window0_a window0_n ck0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the window ends on this edge
Nmp_window0_b window0_n ck3 vdd vdd pmos_lvt l=20n nfin=2 $ as its neighbour
Nmp_window0 window0 window0_n vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: drives the NMOS half of one pass gate
Nmn_window0 window0 window0_n vss vss nmos_lvt l=20n nfin=3 $ matched to its pull-up

Nmn_window1_a window1_n ck1 window1_mid vss nmos_lvt l=20n nfin=3 $ as window 0
Nmn_window1_b window1_mid ck0 vss vss nmos_lvt l=20n nfin=3 $ as window 0
Nmp_window1_a window1_n ck1 vdd vdd pmos_lvt l=20n nfin=2 $ as window 0
Nmp_window1_b window1_n ck0 vdd vdd pmos_lvt l=20n nfin=2 $ as window 0
Nmp_window1 window1 window1_n vdd vdd pmos_lvt l=20n nfin=3 $ as window 0
Nmn_window1 window1 window1_n vss vss nmos_lvt l=20n nfin=3 $ as window 0

Nmn_window2_a window2_n ck2 window2_mid vss nmos_lvt l=20n nfin=3 $ as window 0
Nmn_window2_b window2_mid ck1 vss vss nmos_lvt l=20n nfin=3 $ as window 0
Nmp_window2_a window2_n ck2 vdd vdd pmos_lvt l=20n nfin=2 $ as window 0
Nmp_window2_b window2_n ck1 vdd vdd pmos_lvt l=20n nfin=2 $ as window 0
Nmp_window2 window2 window2_n vdd vdd pmos_lvt l=20n nfin=3 $ as window 0
Nmn_window2 window2 window2_n vss vss nmos_lvt l=20n nfin=3 $ as window 0

Nmn_window3_a window3_n ck3 window3_mid vss nmos_lvt l=20n nfin=3 $ as window 0
Nmn_window3_b window3_mid ck2 vss vss nmos_lvt l=20n nfin=3 $ as window 0
Nmp_window3_a window3_n ck3 vdd vdd pmos_lvt l=20n nfin=2 $ as window 0
Nmp_window3_b window3_n ck2 vdd vdd pmos_lvt l=20n nfin=2 $ as window 0
Nmp_window3 window3 window3_n vdd vdd pmos_lvt l=20n nfin=3 $ as window 0
Nmn_window3 window3 window3_n vss vss nmos_lvt l=20n nfin=3 $ as window 0

* DATA DRIVERS
* The pass gates see a driven node on both sides, so no stack node holds charge from an old bit.
Nmp_drive0 drive0 early0 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: charges the select node through one pass gate
Nmn_drive0 drive0 early0 vss vss nmos_lvt l=20n nfin=3 $ matched to its pull-up
Nmp_drive1 drive1 early1 vdd vdd pmos_lvt l=20n nfin=3 $ as stream 0
Nmn_drive1 drive1 early1 vss vss nmos_lvt l=20n nfin=3 $ as stream 0
Nmp_drive2 drive2 late2 vdd vdd pmos_lvt l=20n nfin=3 $ as stream 0
Nmn_drive2 drive2 late2 vss vss nmos_lvt l=20n nfin=3 $ as stream 0
Nmp_drive3 drive3 late3 vdd vdd pmos_lvt l=20n nfin=3 $ as stream 0
Nmn_drive3 drive3 late3 vss vss nmos_lvt l=20n nfin=3 $ as stream 0

* PASS GATES
Nmn_pass0 drive0 window0 select vss nmos_lvt l=20n nfin=3 $ 3 fins: select node settles inside 15 ps
Nmp_pass0 drive0 window0_n select vdd pmos_lvt l=20n nfin=3 $ matched to the NMOS half
Nmn_pass1 drive1 window1 select vss nmos_lvt l=20n nfin=3 $ as stream 0
Nmp_pass1 drive1 window1_n select vdd pmos_lvt l=20n nfin=3 $ as stream 0
Nmn_pass2 drive2 window2 select vss nmos_lvt l=20n nfin=3 $ as stream 0
Nmp_pass2 drive2 window2_n select vdd pmos_lvt l=20n nfin=3 $ as stream 0
Nmn_pass3 drive3 window3 select vss nmos_lvt l=20n nfin=3 $ as stream 0
Nmp_pass3 drive3 window3_n select vdd pmos_lvt l=20n nfin=3 $ as stream 0

* OUTPUT
Nmp_out q select vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: 8 ps edge into 5 fF of pre-drivers and wire
Nmn_out q select vss vss nmos_lvt l=20n nfin=6 $ matched to its pull-up

* WIRE LOADS
cw_ck3_local ck3_local vss {0.15f*cap_scale} $ local wire
cw_ck1_local ck1_local vss {0.15f*cap_scale} $ local wire
cw_ck0_dummy ck0_dummy vss {0.15f*cap_scale} $ local wire
cw_ck2_dummy ck2_dummy vss {0.15f*cap_scale} $ local wire
cw_early0 early0 vss {0.15f*cap_scale} $ local wire
cw_early1 early1 vss {0.15f*cap_scale} $ local wire
cw_early2 early2 vss {0.15f*cap_scale} $ local wire
cw_early3 early3 vss {0.15f*cap_scale} $ local wire
cw_late2 late2 vss {0.15f*cap_scale} $ local wire
cw_late3 late3 vss {0.15f*cap_scale} $ local wire
cw_window0_n window0_n vss {0.15f*cap_scale} $ local wire
cw_window0_mid window0_mid vss {0.15f*cap_scale} $ local wire
cw_window0 window0 vss {0.15f*cap_scale} $ local wire
cw_drive0 drive0 vss {0.15f*cap_scale} $ local wire
cw_window1_n window1_n vss {0.15f*cap_scale} $ local wire
cw_window1_mid window1_mid vss {0.15f*cap_scale} $ local wire
cw_window1 window1 vss {0.15f*cap_scale} $ local wire
cw_drive1 drive1 vss {0.15f*cap_scale} $ local wire
cw_window2_n window2_n vss {0.15f*cap_scale} $ local wire
cw_window2_mid window2_mid vss {0.15f*cap_scale} $ local wire
cw_window2 window2 vss {0.15f*cap_scale} $ local wire
cw_drive2 drive2 vss {0.15f*cap_scale} $ local wire
cw_window3_n window3_n vss {0.15f*cap_scale} $ local wire
cw_window3_mid window3_mid vss {0.15f*cap_scale} $ local wire
cw_window3 window3 vss {0.15f*cap_scale} $ local wire
cw_drive3 drive3 vss {0.15f*cap_scale} $ local wire
cw_select select vss {0.15f*cap_scale} $ local wire
.ends
