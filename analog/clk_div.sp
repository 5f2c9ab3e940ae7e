.subckt clk_div_master d en enb rst q vdd vss
* CLOCKED INVERTER
Nip1 ip d vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: half a period to settle
Nip2 x enb ip vdd pmos_lvt l=20n nfin=1 $ 1 fin: half a period to settle
Nin2 x en in vss nmos_lvt l=20n nfin=1 $ 1 fin: half a period to settle
Nin1 in d vss vss nmos_lvt l=20n nfin=1 $ 1 fin: half a period to settle
* RESET NOR
Nop1 op rst vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up drives the slave stack
Nop2 q x op vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pull-up drives the slave stack
Non1 q x vss vss nmos_lvt l=20n nfin=1 $ 1 fin: NOR pull-down
Non2 q rst vss vss nmos_lvt l=20n nfin=1 $ 1 fin: holds q low in reset
* KEEPER
Nfp1 fp q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nfp2 x en fp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nfn2 x enb fn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nfn1 fn q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper only
c1 x vss {0.15f*cap_scale} $ local wire
c2 ip vss {0.15f*cap_scale} $ local wire
c3 in vss {0.15f*cap_scale} $ local wire
c4 op vss {0.15f*cap_scale} $ local wire
c5 fp vss {0.15f*cap_scale} $ local wire
c6 fn vss {0.15f*cap_scale} $ local wire
.ends

.subckt clk_div ckd rst ck4g ck2g vdd vss
* LOCAL CLOCK AND RESET
Nckp ckdb ckd vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: four clock gates, edge near ckd
Nckn ckdb ckd vss vss nmos_lvt l=20n nfin=2 $ 2 fins: four clock gates, edge near ckd
Nrp rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: reset is static
Nrn rstb rst vss vss nmos_lvt l=20n nfin=1 $ 1 fin: reset is static
Nrp2 rsti rstb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: reset is static
Nrn2 rsti rstb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: reset is static

* DIVIDE BY 2 ON CKD FALLING
* The slave drives the output inverter directly and its node x4 is also the
* toggle input, so ck4g follows the ckd falling edge by two gate delays.
xm4 x4 ckd ckdb rsti m4 vdd vss clk_div_master
Nsp4a s4p m4 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: x4 rise sets ck4g fall
Nsp4b x4 ckd s4p vdd pmos_lvt l=20n nfin=4 $ 4 fins: x4 rise sets ck4g fall
Nsn4b x4 ckdb s4n vss nmos_lvt l=20n nfin=4 $ 4 fins: ckdb lags ckd, so this edge is sped up
Nsn4a s4n m4 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: ckdb lags ckd, so this edge is sped up
Nkp4a k4p ck4g vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nkp4b x4 ckdb k4p vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nkn4b x4 ckd k4n vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nkn4a k4n ck4g vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nop4 ck4g x4 vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: 3 fF wire and two demuxes
Non4 ck4g x4 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: matches the pull-up edge

* DIVIDE BY 2 ON CK4G RISING
Nc4p c4i ck4g vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: clocks the 4 GHz toggle only
Nc4n c4i ck4g vss vss nmos_lvt l=20n nfin=1 $ 1 fin: clocks the 4 GHz toggle only
xm2 x2 c4i ck4g rsti m2 vdd vss clk_div_master
Nsp2a s2p m2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the output inverter
Nsp2b x2 c4i s2p vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the output inverter
Nsn2b x2 ck4g s2n vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the output inverter
Nsn2a s2n m2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the output inverter
Nkp2a k2p ck2g vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nkp2b x2 ck4g k2p vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nkn2b x2 c4i k2n vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nkn2a k2n ck2g vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper only
* The slave of this stage never opens while ck4g is held low, so reset pulls
* x2 high against the 1-fin keeper.
Nrs2 x2 rstb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: overrides the keeper in reset
Nop2 ck2g x2 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: wire, two demuxes and eight capture flops
Non2 ck2g x2 vss vss nmos_lvt l=20n nfin=6 $ 6 fins: matches the pull-up edge

* LOCAL WIRES
c1 ckdb vss {0.15f*cap_scale} $ local wire
c2 rstb vss {0.15f*cap_scale} $ local wire
c3 rsti vss {0.15f*cap_scale} $ local wire
c4 m4 vss {0.15f*cap_scale} $ local wire
c5 x4 vss {0.15f*cap_scale} $ local wire
c6 s4p vss {0.15f*cap_scale} $ local wire
c7 s4n vss {0.15f*cap_scale} $ local wire
c8 k4p vss {0.15f*cap_scale} $ local wire
c9 k4n vss {0.15f*cap_scale} $ local wire
c10 c4i vss {0.15f*cap_scale} $ local wire
c11 m2 vss {0.15f*cap_scale} $ local wire
c12 x2 vss {0.15f*cap_scale} $ local wire
c13 s2p vss {0.15f*cap_scale} $ local wire
c14 s2n vss {0.15f*cap_scale} $ local wire
c15 k2p vss {0.15f*cap_scale} $ local wire
c16 k2n vss {0.15f*cap_scale} $ local wire
.ends
