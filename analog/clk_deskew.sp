.subckt clk_deskew_load y t f vdd vss
* 32 unit cells (1-fin switch, 1-fin keeper, gate capacitor, 0.15 fF wire each) merged into one
* net. The gate capacitor is used instead of an ideal one because its value does not follow the
* passive spread, which keeps the slow corner step small against the fast corner range.
Ns y t l vss nmos_lvt l=20n nfin=32 $ 32 unit switches: one code step
Nk l f vss vss nmos_lvt l=20n nfin=32 $ 32 unit keepers hold the load at vss when off
Nc vdd l vdd vdd pmos_lvt l=20n nfin=52 $ 52 fins: 4.7 ps largest step at ss_hot, 129 ps range at ff_cold
cl l vss {32*0.15f*cap_scale} $ wire of 32 unit cells
.ends

.subckt clk_deskew_half y t f vdd vss
Ns y t l vss nmos_lvt l=20n nfin=16 $ half a load
Nk l f vss vss nmos_lvt l=20n nfin=16 $ half a load
Nc vdd l vdd vdd pmos_lvt l=20n nfin=26 $ half a load
cl l vss {16*0.15f*cap_scale} $ wire of 16 unit cells
.ends

.subckt clk_deskew_quarter y t f vdd vss
Ns y t l vss nmos_lvt l=20n nfin=8 $ a quarter of a load
Nk l f vss vss nmos_lvt l=20n nfin=8 $ a quarter of a load
Nc vdd l vdd vdd pmos_lvt l=20n nfin=13 $ a quarter of a load
cl l vss {8*0.15f*cap_scale} $ wire of 8 unit cells
.ends

.subckt clk_deskew_stage a y vdd vss
Nmp y a vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins: about 12 ps a stage at full load at ss
Nmn y a vss vss nmos_lvt l=20n nfin=32 $ 32 fins: matched to the pull-up
cy y vss {0.15f*cap_scale} $ local wire
.ends

.subckt clk_deskew_segment a y t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss
* Sixteen loaded stages and a bare one. Bit 5 loads every loaded stage, and each of them carries
* one more load: bit 4 on eight, bit 3 on four, bit 2 on two, and half a load of bit 1 with a
* quarter of bit 0 on two. Every bit loads as many odd as even stages, so a segment alone keeps
* the duty cycle. The order keeps the largest step small, since a loaded neighbour adds delay.
xs1 a n1 vdd vss clk_deskew_stage
xl1 n1 t5 f5 vdd vss clk_deskew_load
xm1 n1 t3 f3 vdd vss clk_deskew_load
xs2 n1 n2 vdd vss clk_deskew_stage
xl2 n2 t5 f5 vdd vss clk_deskew_load
xm2 n2 t4 f4 vdd vss clk_deskew_load
xs3 n2 n3 vdd vss clk_deskew_stage
xl3 n3 t5 f5 vdd vss clk_deskew_load
xm3 n3 t4 f4 vdd vss clk_deskew_load
xs4 n3 n4 vdd vss clk_deskew_stage
xl4 n4 t5 f5 vdd vss clk_deskew_load
xm4 n4 t3 f3 vdd vss clk_deskew_load
xs5 n4 n5 vdd vss clk_deskew_stage
xl5 n5 t5 f5 vdd vss clk_deskew_load
xm5 n5 t3 f3 vdd vss clk_deskew_load
xs6 n5 n6 vdd vss clk_deskew_stage
xl6 n6 t5 f5 vdd vss clk_deskew_load
xm6 n6 t3 f3 vdd vss clk_deskew_load
xs7 n6 n7 vdd vss clk_deskew_stage
xl7 n7 t5 f5 vdd vss clk_deskew_load
xm7 n7 t4 f4 vdd vss clk_deskew_load
xs8 n7 n8 vdd vss clk_deskew_stage
xl8 n8 t5 f5 vdd vss clk_deskew_load
xm8 n8 t4 f4 vdd vss clk_deskew_load
xs9 n8 n9 vdd vss clk_deskew_stage
xl9 n9 t5 f5 vdd vss clk_deskew_load
xm9 n9 t4 f4 vdd vss clk_deskew_load
xs10 n9 n10 vdd vss clk_deskew_stage
xl10 n10 t5 f5 vdd vss clk_deskew_load
xm10 n10 t1 f1 vdd vss clk_deskew_half
xq10 n10 t0 f0 vdd vss clk_deskew_quarter
xs11 n10 n11 vdd vss clk_deskew_stage
xl11 n11 t5 f5 vdd vss clk_deskew_load
xm11 n11 t1 f1 vdd vss clk_deskew_half
xq11 n11 t0 f0 vdd vss clk_deskew_quarter
xs12 n11 n12 vdd vss clk_deskew_stage
xl12 n12 t5 f5 vdd vss clk_deskew_load
xm12 n12 t2 f2 vdd vss clk_deskew_load
xs13 n12 n13 vdd vss clk_deskew_stage
xl13 n13 t5 f5 vdd vss clk_deskew_load
xm13 n13 t2 f2 vdd vss clk_deskew_load
xs14 n13 n14 vdd vss clk_deskew_stage
xl14 n14 t5 f5 vdd vss clk_deskew_load
xm14 n14 t4 f4 vdd vss clk_deskew_load
xs15 n14 n15 vdd vss clk_deskew_stage
xl15 n15 t5 f5 vdd vss clk_deskew_load
xm15 n15 t4 f4 vdd vss clk_deskew_load
xs16 n15 n16 vdd vss clk_deskew_stage
xl16 n16 t5 f5 vdd vss clk_deskew_load
xm16 n16 t4 f4 vdd vss clk_deskew_load
xs17 n16 y vdd vss clk_deskew_stage
.ends

.subckt clk_deskew ck dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 ckd vdd vss
* CODE BUFFERS
* A switching stage kicks the gates of its switches through their channels. With 4-fin buffers
* and no capacitor the kicks moved the delay by up to 1.4 ps, so buffers and capacitors grow
* with the switch fins on each line.
Nfp5 f5 dsk5 vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins: drives 1024 keeper fins and the switch buffer
Nfn5 f5 dsk5 vss vss nmos_lvt l=20n nfin=32 $ 32 fins: matched to the pull-up
Ntp5 t5 f5 vdd vdd pmos_lvt l=20n nfin=128 $ 128 fins: 1 for every 8 switch fins on the line
Ntn5 t5 f5 vss vss nmos_lvt l=20n nfin=128 $ 128 fins: matched to the pull-up
cf5 f5 vss {0.15f*cap_scale} $ local wire
ct5 t5 vss {0.15f*cap_scale} $ local wire
cd5 t5 vss {384f*cap_scale} $ MOM capacitor, 12 fF for every 32 switch fins
Nfp4 f4 dsk4 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: drives 512 keeper fins and the switch buffer
Nfn4 f4 dsk4 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: matched to the pull-up
Ntp4 t4 f4 vdd vdd pmos_lvt l=20n nfin=64 $ 64 fins: 1 for every 8 switch fins on the line
Ntn4 t4 f4 vss vss nmos_lvt l=20n nfin=64 $ 64 fins: matched to the pull-up
cf4 f4 vss {0.15f*cap_scale} $ local wire
ct4 t4 vss {0.15f*cap_scale} $ local wire
cd4 t4 vss {192f*cap_scale} $ MOM capacitor, 12 fF for every 32 switch fins
Nfp3 f3 dsk3 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: drives 256 keeper fins and the switch buffer
Nfn3 f3 dsk3 vss vss nmos_lvt l=20n nfin=8 $ 8 fins: matched to the pull-up
Ntp3 t3 f3 vdd vdd pmos_lvt l=20n nfin=32 $ 32 fins: 1 for every 8 switch fins on the line
Ntn3 t3 f3 vss vss nmos_lvt l=20n nfin=32 $ 32 fins: matched to the pull-up
cf3 f3 vss {0.15f*cap_scale} $ local wire
ct3 t3 vss {0.15f*cap_scale} $ local wire
cd3 t3 vss {96f*cap_scale} $ MOM capacitor, 12 fF for every 32 switch fins
Nfp2 f2 dsk2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives 128 keeper fins and the switch buffer
Nfn2 f2 dsk2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: matched to the pull-up
Ntp2 t2 f2 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: 1 for every 8 switch fins on the line
Ntn2 t2 f2 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: matched to the pull-up
cf2 f2 vss {0.15f*cap_scale} $ local wire
ct2 t2 vss {0.15f*cap_scale} $ local wire
cd2 t2 vss {48f*cap_scale} $ MOM capacitor, 12 fF for every 32 switch fins
Nfp1 f1 dsk1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives 64 keeper fins and the switch buffer
Nfn1 f1 dsk1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matched to the pull-up
Ntp1 t1 f1 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: 1 for every 8 switch fins on the line
Ntn1 t1 f1 vss vss nmos_lvt l=20n nfin=8 $ 8 fins: matched to the pull-up
cf1 f1 vss {0.15f*cap_scale} $ local wire
ct1 t1 vss {0.15f*cap_scale} $ local wire
cd1 t1 vss {24f*cap_scale} $ MOM capacitor, 12 fF for every 32 switch fins
Nfp0 f0 dsk0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives 32 keeper fins and the switch buffer
Nfn0 f0 dsk0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: matched to the pull-up
Ntp0 t0 f0 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: 1 for every 8 switch fins on the line
Ntn0 t0 f0 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: matched to the pull-up
cf0 f0 vss {0.15f*cap_scale} $ local wire
ct0 t0 vss {0.15f*cap_scale} $ local wire
cd0 t0 vss {12f*cap_scale} $ MOM capacitor, 12 fF for every 32 switch fins

* DELAY STAGES
* Two identical segments of 17 stages. Their distance is odd, so the rising edge meets in one
* segment the loads the falling edge meets in the other, and every code step adds one load.
xseg1 ck n17 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_segment
xseg2 n17 n34 t5 t4 t3 t2 t1 t0 f5 f4 f3 f2 f1 f0 vdd vss clk_deskew_segment

* OUTPUT DRIVER
Nop1 o1 n34 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: fanout 2 into the driver
Non1 o1 n34 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: fanout 2 into the driver
co1 o1 vss {0.15f*cap_scale} $ local wire
Nop2 ckd o1 vdd vdd pmos_lvt l=20n nfin=24 $ 24 fins: 8 ps edge into clk_buf, clk_div and wire
Non2 ckd o1 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: 8 ps edge into clk_buf, clk_div and wire
.ends
