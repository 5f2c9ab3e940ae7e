.subckt clk_deskew_stage a y t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss
* DRIVER
Nmp y a vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins: about 12 ps a stage at full load at ss
Nmn y a vss vss nmos_lvt l=20n nfin=32 $ 32 fins: matched to the pull-up
cy y vss {0.15f*cap_scale} $ local wire

* SWITCHED LOADS
* Bit k is 2^k unit cells in parallel (1-fin switch, 1-fin keeper, 2-fin gate capacitor,
* 0.15 fF wire each), merged into one net, so the delay depends only on the count.
* The gate capacitor is used instead of an ideal one because its value does not follow
* the passive spread, which keeps the slow corner step small against the fast corner range.
Ns5 y t5 l5 vss nmos_lvt l=20n nfin=32 $ 32 unit switches
Nk5 l5 f5 vss vss nmos_lvt l=20n nfin=32 $ 32 unit keepers hold the load at vss when off
Nc5 vdd l5 vdd vdd pmos_lvt l=20n nfin=64 $ 32 unit loads of 2 fins
cl5 l5 vss {32*0.15f*cap_scale} $ wire of 32 unit cells
Ns4 y t4 l4 vss nmos_lvt l=20n nfin=16 $ 16 unit switches
Nk4 l4 f4 vss vss nmos_lvt l=20n nfin=16 $ 16 unit keepers hold the load at vss when off
Nc4 vdd l4 vdd vdd pmos_lvt l=20n nfin=32 $ 16 unit loads of 2 fins
cl4 l4 vss {16*0.15f*cap_scale} $ wire of 16 unit cells
Ns3 y t3 l3 vss nmos_lvt l=20n nfin=8 $ 8 unit switches
Nk3 l3 f3 vss vss nmos_lvt l=20n nfin=8 $ 8 unit keepers hold the load at vss when off
Nc3 vdd l3 vdd vdd pmos_lvt l=20n nfin=16 $ 8 unit loads of 2 fins
cl3 l3 vss {8*0.15f*cap_scale} $ wire of 8 unit cells
Ns2 y t2 l2 vss nmos_lvt l=20n nfin=4 $ 4 unit switches
Nk2 l2 f2 vss vss nmos_lvt l=20n nfin=4 $ 4 unit keepers hold the load at vss when off
Nc2 vdd l2 vdd vdd pmos_lvt l=20n nfin=8 $ 4 unit loads of 2 fins
cl2 l2 vss {4*0.15f*cap_scale} $ wire of 4 unit cells
Ns1 y t1 l1 vss nmos_lvt l=20n nfin=2 $ 2 unit switches
Nk1 l1 f1 vss vss nmos_lvt l=20n nfin=2 $ 2 unit keepers hold the load at vss when off
Nc1 vdd l1 vdd vdd pmos_lvt l=20n nfin=4 $ 2 unit loads of 2 fins
cl1 l1 vss {2*0.15f*cap_scale} $ wire of 2 unit cells
Ns0 y t0 l0 vss nmos_lvt l=20n nfin=1 $ 1 unit switch
Nk0 l0 f0 vss vss nmos_lvt l=20n nfin=1 $ 1 unit keeper holds the load at vss when off
Nc0 vdd l0 vdd vdd pmos_lvt l=20n nfin=2 $ 1 unit load of 2 fins
cl0 l0 vss {0.15f*cap_scale} $ wire of 1 unit cell
.ends

.subckt clk_deskew ck dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 ckd vdd vss
* CODE BUFFERS
Nfp5 f5 dsk5 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Nfn5 f5 dsk5 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Ntp5 t5 f5 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
Ntn5 t5 f5 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
cf5 f5 vss {0.15f*cap_scale} $ local wire
ct5 t5 vss {0.15f*cap_scale} $ local wire
Nfp4 f4 dsk4 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Nfn4 f4 dsk4 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Ntp4 t4 f4 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
Ntn4 t4 f4 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
cf4 f4 vss {0.15f*cap_scale} $ local wire
ct4 t4 vss {0.15f*cap_scale} $ local wire
Nfp3 f3 dsk3 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Nfn3 f3 dsk3 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Ntp3 t3 f3 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
Ntn3 t3 f3 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
cf3 f3 vss {0.15f*cap_scale} $ local wire
ct3 t3 vss {0.15f*cap_scale} $ local wire
Nfp2 f2 dsk2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Nfn2 f2 dsk2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Ntp2 t2 f2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
Ntn2 t2 f2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
cf2 f2 vss {0.15f*cap_scale} $ local wire
ct2 t2 vss {0.15f*cap_scale} $ local wire
Nfp1 f1 dsk1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Nfn1 f1 dsk1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Ntp1 t1 f1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
Ntn1 t1 f1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
cf1 f1 vss {0.15f*cap_scale} $ local wire
ct1 t1 vss {0.15f*cap_scale} $ local wire
Nfp0 f0 dsk0 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Nfn0 f0 dsk0 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds keeper gates against coupling
Ntp0 t0 f0 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
Ntn0 t0 f0 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: holds switch gates against coupling
cf0 f0 vss {0.15f*cap_scale} $ local wire
ct0 t0 vss {0.15f*cap_scale} $ local wire

* DELAY STAGES
* An even count keeps the rise and fall errors of the stages cancelling in pairs.
xs1 ck n1 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs2 n1 n2 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs3 n2 n3 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs4 n3 n4 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs5 n4 n5 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs6 n5 n6 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs7 n6 n7 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs8 n7 n8 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs9 n8 n9 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs10 n9 n10 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs11 n10 n11 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs12 n11 n12 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs13 n12 n13 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs14 n13 n14 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs15 n14 n15 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs16 n15 n16 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs17 n16 n17 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs18 n17 n18 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs19 n18 n19 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs20 n19 n20 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs21 n20 n21 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs22 n21 n22 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs23 n22 n23 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs24 n23 n24 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs25 n24 n25 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs26 n25 n26 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs27 n26 n27 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs28 n27 n28 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs29 n28 n29 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs30 n29 n30 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs31 n30 n31 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage
xs32 n31 n32 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_stage

* OUTPUT DRIVER
Nop1 o1 n32 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: fanout 2 into the driver
Non1 o1 n32 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: fanout 2 into the driver
co1 o1 vss {0.15f*cap_scale} $ local wire
Nop2 ckd o1 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: 8 ps edge into clk_buf, clk_div and wire
Non2 ckd o1 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: 8 ps edge into clk_buf, clk_div and wire
.ends
