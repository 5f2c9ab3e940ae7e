.subckt clk_buf ckd clk clkb vdd vss
* TRUE PATH
Nap1 a1 ckd vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: fanout 2 into the output stage
Nan1 a1 ckd vss vss nmos_lvt l=20n nfin=6 $ 6 fins: fanout 2 into the output stage
ca1 a1 vss {0.15f*cap_scale} $ local wire
Nap2 clk a1 vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: 7 ps edge into slicer clock and wire
Nan2 clk a1 vss vss nmos_lvt l=20n nfin=12 $ 12 fins: 7 ps edge into slicer clock and wire

* COMPLEMENT PATH
* The always-on pass gate stands in for the first inverter so that both paths see similar delay.
Ngn b1 vdd ckd vss nmos_lvt l=20n nfin=6 $ 6 fins: delay close to the 6-fin inverter
Ngp b1 vss ckd vdd pmos_lvt l=20n nfin=6 $ 6 fins: delay close to the 6-fin inverter
cb1 b1 vss {0.15f*cap_scale} $ local wire
Nbp2 clkb b1 vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins: same output stage as clk
Nbn2 clkb b1 vss vss nmos_lvt l=20n nfin=12 $ 12 fins: same output stage as clk

* EDGE ALIGNMENT
* Cross-coupled pairs between the complementary nodes pull the remaining skew in.
Nxp1 b1 a1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: aligns without slowing the paths
Nxn1 b1 a1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: aligns without slowing the paths
Nxp2 a1 b1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: aligns without slowing the paths
Nxn2 a1 b1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: aligns without slowing the paths
Nyp1 clkb clk vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: quarter of the output stage
Nyn1 clkb clk vss vss nmos_lvt l=20n nfin=3 $ 3 fins: quarter of the output stage
Nyp2 clk clkb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: quarter of the output stage
Nyn2 clk clkb vss vss nmos_lvt l=20n nfin=3 $ 3 fins: quarter of the output stage
.ends
