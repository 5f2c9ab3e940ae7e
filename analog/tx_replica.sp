.subckt tx_replica_leg x up dnb pg_stack ng_stack out vdd vss params: w=1

* LEG PRE-DRIVER
Npgx pg x vdd vdd pmos_lvt l=20n nfin={max(1,nint(w))} $ w fins: pull-up gate off within the edge
Npgen pg up vdd vdd pmos_lvt l=20n nfin={max(1,nint(w))} $ w fins: static enable, matches the data device
Npgxn pg x pg_stack vss nmos_lvt l=20n nfin={max(1,nint(2*w))} $ 2w fins: stacked pair, fanout 3 into the leg pull-up
Nngxp ng x ng_stack vdd pmos_lvt l=20n nfin={max(1,nint(2*w))} $ 2w fins: stacked pair, fanout 3 into the leg pull-down
Nngxn ng x vss vss nmos_lvt l=20n nfin={max(1,nint(w))} $ w fins: pull-down gate off within the edge
Nngenn ng dnb vss vss nmos_lvt l=20n nfin={max(1,nint(w))} $ w fins: static enable, matches the data device

* LEG
Nup leg pg vdd vdd pmos_lvt l=20n nfin={max(1,nint(8*w))} $ 8w fins: about 1 kOhm/w, a fifth of the leg
Ndn leg ng vss vss nmos_lvt l=20n nfin={max(1,nint(6*w))} $ 6w fins: about 1 kOhm/w, a fifth of the leg
rleg leg out {4k/w*res_scale} $ 4 kOhm/w: leg near 5 kOhm/w, FET share small for linearity

* WIRE LOADS
cwpg pg vss {0.15f*cap_scale} $ local wire
cwng ng vss {0.15f*cap_scale} $ local wire
cwleg leg vss {0.15f*cap_scale} $ local wire
.ends

.subckt tx_replica_fixed x pg_stack ng_stack out vdd vss params: w=1

* LEG PRE-DRIVER
* Same gate drivers as a coded leg. The stacks end on an always-on enable shared by every fixed
* leg, as the coded legs share theirs, which keeps the coded legs' timing.
Npgx pg x vdd vdd pmos_lvt l=20n nfin={max(1,nint(w))} $ w fins: pull-up gate off within the edge
Npgxn pg x pg_stack vss nmos_lvt l=20n nfin={max(1,nint(2*w))} $ 2w fins: stacked pair, fanout 3 into the leg pull-up
Nngxp ng x ng_stack vdd pmos_lvt l=20n nfin={max(1,nint(2*w))} $ 2w fins: stacked pair, fanout 3 into the leg pull-down
Nngxn ng x vss vss nmos_lvt l=20n nfin={max(1,nint(w))} $ w fins: pull-down gate off within the edge

* LEG
Nup leg pg vdd vdd pmos_lvt l=20n nfin={max(1,nint(8*w))} $ 8w fins: about 1 kOhm/w, a fifth of the leg
Ndn leg ng vss vss nmos_lvt l=20n nfin={max(1,nint(6*w))} $ 6w fins: about 1 kOhm/w, a fifth of the leg
rleg leg out {4k/w*res_scale} $ 4 kOhm/w: leg near 5 kOhm/w, FET share small for linearity

* WIRE LOADS
cwpg pg vss {0.15f*cap_scale} $ local wire
cwng ng vss {0.15f*cap_scale} $ local wire
cwleg leg vss {0.15f*cap_scale} $ local wire
.ends

.subckt tx_replica_stripe db hold holdb up5 up4 up3 up2 up1 up0 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 pg_stack5 pg_stack4 pg_stack3 pg_stack2 pg_stack1 pg_stack0 ng_stack5 ng_stack4 ng_stack3 ng_stack2 ng_stack1 ng_stack0 pgf_stack ngf_stack out vdd vss params: s=1

* IDLE STEERING
Nxap1 xa db vdd vdd pmos_lvt l=20n nfin={max(1,nint(24*s))} $ 24s fins: fanout 6 into the half's leg gates
Nxap2 xa holdb vdd vdd pmos_lvt l=20n nfin={max(1,nint(24*s))} $ 24s fins: static steering input
Nxan1 xa db xa_stack vss nmos_lvt l=20n nfin={max(1,nint(48*s))} $ 48s fins: stacked pair, balances the rise
Nxan2 xa_stack holdb vss vss nmos_lvt l=20n nfin={max(1,nint(48*s))} $ 48s fins: stacked with the data device
Nxbp1 xb_stack hold vdd vdd pmos_lvt l=20n nfin={max(1,nint(48*s))} $ 48s fins: stacked pair, balances the fall
Nxbp2 xb db xb_stack vdd pmos_lvt l=20n nfin={max(1,nint(48*s))} $ 48s fins: stacked with the steering device
Nxbn1 xb db vss vss nmos_lvt l=20n nfin={max(1,nint(24*s))} $ 24s fins: fanout 6 into the half's leg gates
Nxbn2 xb hold vss vss nmos_lvt l=20n nfin={max(1,nint(24*s))} $ 24s fins: static steering input

* HALF A, PULLS UP IN IDLE
xa5 xa up5 dnb5 pg_stack5 ng_stack5 out vdd vss tx_replica_leg w={32*s}
xa4 xa up4 dnb4 pg_stack4 ng_stack4 out vdd vss tx_replica_leg w={16*s}
xa3 xa up3 dnb3 pg_stack3 ng_stack3 out vdd vss tx_replica_leg w={8*s}
xa2 xa up2 dnb2 pg_stack2 ng_stack2 out vdd vss tx_replica_leg w={4*s}
xa1 xa up1 dnb1 pg_stack1 ng_stack1 out vdd vss tx_replica_leg w={2*s}
xa0 xa up0 dnb0 pg_stack0 ng_stack0 out vdd vss tx_replica_leg w={1*s}
xafix xa pgf_stack ngf_stack out vdd vss tx_replica_fixed w={18*s}

* HALF B, PULLS DOWN IN IDLE
xb5 xb up5 dnb5 pg_stack5 ng_stack5 out vdd vss tx_replica_leg w={32*s}
xb4 xb up4 dnb4 pg_stack4 ng_stack4 out vdd vss tx_replica_leg w={16*s}
xb3 xb up3 dnb3 pg_stack3 ng_stack3 out vdd vss tx_replica_leg w={8*s}
xb2 xb up2 dnb2 pg_stack2 ng_stack2 out vdd vss tx_replica_leg w={4*s}
xb1 xb up1 dnb1 pg_stack1 ng_stack1 out vdd vss tx_replica_leg w={2*s}
xb0 xb up0 dnb0 pg_stack0 ng_stack0 out vdd vss tx_replica_leg w={1*s}
xbfix xb pgf_stack ngf_stack out vdd vss tx_replica_fixed w={18*s}

* WIRE LOADS
cwxa xa vss {0.15f*cap_scale} $ local wire
cwxb xb vss {0.15f*cap_scale} $ local wire
cwxas xa_stack vss {0.15f*cap_scale} $ local wire
cwxbs xb_stack vss {0.15f*cap_scale} $ local wire
.ends

.subckt tx_replica_trim_leg pdata ndata upb dn out vdd vss params: w=1
Npen leg upb pdata vdd pmos_lvt l=20n nfin={max(1,nint(16*w))} $ 16w fins: stacked pair keeps the slice's 1 kOhm/w
Nnen leg dn ndata vss nmos_lvt l=20n nfin={max(1,nint(12*w))} $ 12w fins: stacked pair keeps the slice's 1 kOhm/w
rleg leg out {4k/w*res_scale} $ 4 kOhm/w: the slice's leg resistor
cwleg leg vss {0.15f*cap_scale} $ local wire
.ends

.subckt tx_replica_trim db hold holdb upb5 upb4 upb3 upb2 upb1 upb0 dn5 dn4 dn3 dn2 dn1 dn0 out vdd vss params: s=0.05

* STEERING
Ngap1 ga_b db vdd vdd pmos_lvt l=20n nfin={max(1,nint(38*s))} $ 38s fins: fanout 4 into the leg gate inverter
Ngap2 ga_b holdb vdd vdd pmos_lvt l=20n nfin={max(1,nint(38*s))} $ 38s fins: static steering input
Ngan1 ga_b db ga_stack vss nmos_lvt l=20n nfin={max(1,nint(76*s))} $ 76s fins: stacked pair
Ngan2 ga_stack holdb vss vss nmos_lvt l=20n nfin={max(1,nint(76*s))} $ 76s fins: stacked pair
Ngainp ga ga_b vdd vdd pmos_lvt l=20n nfin={max(1,nint(227*s))} $ 227s fins: fanout 5 into the stacked data devices
Ngainn ga ga_b vss vss nmos_lvt l=20n nfin={max(1,nint(227*s))} $ 227s fins: fanout 5 into the stacked data devices
Ngbp1 gb_stack hold vdd vdd pmos_lvt l=20n nfin={max(1,nint(76*s))} $ 76s fins: stacked pair
Ngbp2 gb_b db gb_stack vdd pmos_lvt l=20n nfin={max(1,nint(76*s))} $ 76s fins: stacked pair
Ngbn1 gb_b db vss vss nmos_lvt l=20n nfin={max(1,nint(38*s))} $ 38s fins: fanout 4 into the leg gate inverter
Ngbn2 gb_b hold vss vss nmos_lvt l=20n nfin={max(1,nint(38*s))} $ 38s fins: static steering input
Ngbinp gb gb_b vdd vdd pmos_lvt l=20n nfin={max(1,nint(227*s))} $ 227s fins: fanout 5 into the stacked data devices
Ngbinn gb gb_b vss vss nmos_lvt l=20n nfin={max(1,nint(227*s))} $ 227s fins: fanout 5 into the stacked data devices

* SHARED DATA DEVICES
* Each half has one data device at the rail with the fins of all its legs, and the static enables
* sit next to the legs. These legs are mostly resistor, which keeps the strength error of the
* shared device small at any zq code.
Npdataa pdataa ga vdd vdd pmos_lvt l=20n nfin={max(1,nint(512*s))+max(1,nint(256*s))+max(1,nint(128*s))+max(1,nint(64*s))+max(1,nint(32*s))+max(1,nint(16*s))+max(1,nint(288*s))} $ sum of the legs' 16w fins
Nndataa ndataa ga vss vss nmos_lvt l=20n nfin={max(1,nint(384*s))+max(1,nint(192*s))+max(1,nint(96*s))+max(1,nint(48*s))+max(1,nint(24*s))+max(1,nint(12*s))+max(1,nint(216*s))} $ sum of the legs' 12w fins
Npdatab pdatab gb vdd vdd pmos_lvt l=20n nfin={max(1,nint(512*s))+max(1,nint(256*s))+max(1,nint(128*s))+max(1,nint(64*s))+max(1,nint(32*s))+max(1,nint(16*s))+max(1,nint(288*s))} $ sum of the legs' 16w fins
Nndatab ndatab gb vss vss nmos_lvt l=20n nfin={max(1,nint(384*s))+max(1,nint(192*s))+max(1,nint(96*s))+max(1,nint(48*s))+max(1,nint(24*s))+max(1,nint(12*s))+max(1,nint(216*s))} $ sum of the legs' 12w fins

* HALF A, PULLS UP IN IDLE
xa5 pdataa ndataa upb5 dn5 out vdd vss tx_replica_trim_leg w={32*s}
xa4 pdataa ndataa upb4 dn4 out vdd vss tx_replica_trim_leg w={16*s}
xa3 pdataa ndataa upb3 dn3 out vdd vss tx_replica_trim_leg w={8*s}
xa2 pdataa ndataa upb2 dn2 out vdd vss tx_replica_trim_leg w={4*s}
xa1 pdataa ndataa upb1 dn1 out vdd vss tx_replica_trim_leg w={2*s}
xa0 pdataa ndataa upb0 dn0 out vdd vss tx_replica_trim_leg w={1*s}
xafix pdataa ndataa vss vdd out vdd vss tx_replica_trim_leg w={18*s}

* HALF B, PULLS DOWN IN IDLE
xb5 pdatab ndatab upb5 dn5 out vdd vss tx_replica_trim_leg w={32*s}
xb4 pdatab ndatab upb4 dn4 out vdd vss tx_replica_trim_leg w={16*s}
xb3 pdatab ndatab upb3 dn3 out vdd vss tx_replica_trim_leg w={8*s}
xb2 pdatab ndatab upb2 dn2 out vdd vss tx_replica_trim_leg w={4*s}
xb1 pdatab ndatab upb1 dn1 out vdd vss tx_replica_trim_leg w={2*s}
xb0 pdatab ndatab upb0 dn0 out vdd vss tx_replica_trim_leg w={1*s}
xbfix pdatab ndatab vss vdd out vdd vss tx_replica_trim_leg w={18*s}

* WIRE LOADS
cwga ga vss {0.15f*cap_scale} $ local wire
cwgb gb vss {0.15f*cap_scale} $ local wire
cwgab ga_b vss {0.15f*cap_scale} $ local wire
cwgbb gb_b vss {0.15f*cap_scale} $ local wire
cwpdataa pdataa vss {0.15f*cap_scale} $ local wire
cwndataa ndataa vss {0.15f*cap_scale} $ local wire
cwpdatab pdatab vss {0.15f*cap_scale} $ local wire
cwndatab ndatab vss {0.15f*cap_scale} $ local wire
cwgas ga_stack vss {0.15f*cap_scale} $ local wire
cwgbs gb_stack vss {0.15f*cap_scale} $ local wire
.ends

.subckt tx_replica_load upb5 upb4 upb3 upb2 upb1 upb0 dn5 dn4 dn3 dn2 dn1 dn0 out vdd vss params: s=0.3

* Each load leg holds only the device that can conduct. The other device of a driver leg would
* sit here with its gate tied off at a rail.

* HALF A, UP
Nupa5 lega5 upb5 vdd vdd pmos_lvt l=20n nfin={max(1,nint(256*s))} $ 32*8s fins: the slice's pull-up
Nupa4 lega4 upb4 vdd vdd pmos_lvt l=20n nfin={max(1,nint(128*s))} $ 16*8s fins: the slice's pull-up
Nupa3 lega3 upb3 vdd vdd pmos_lvt l=20n nfin={max(1,nint(64*s))} $ 8*8s fins: the slice's pull-up
Nupa2 lega2 upb2 vdd vdd pmos_lvt l=20n nfin={max(1,nint(32*s))} $ 4*8s fins: the slice's pull-up
Nupa1 lega1 upb1 vdd vdd pmos_lvt l=20n nfin={max(1,nint(16*s))} $ 2*8s fins: the slice's pull-up
Nupa0 lega0 upb0 vdd vdd pmos_lvt l=20n nfin={max(1,nint(8*s))} $ 1*8s fins: the slice's pull-up
Nupafix legafix vss vdd vdd pmos_lvt l=20n nfin={max(1,nint(144*s))} $ 18*8s fins: the slice's pull-up
rlega5 lega5 out {4k/(32*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlega4 lega4 out {4k/(16*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlega3 lega3 out {4k/(8*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlega2 lega2 out {4k/(4*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlega1 lega1 out {4k/(2*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlega0 lega0 out {4k/(1*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlegafix legafix out {4k/(18*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor

* HALF B, DOWN
Ndnb5 legb5 dn5 vss vss nmos_lvt l=20n nfin={max(1,nint(192*s))} $ 32*6s fins: the slice's pull-down
Ndnb4 legb4 dn4 vss vss nmos_lvt l=20n nfin={max(1,nint(96*s))} $ 16*6s fins: the slice's pull-down
Ndnb3 legb3 dn3 vss vss nmos_lvt l=20n nfin={max(1,nint(48*s))} $ 8*6s fins: the slice's pull-down
Ndnb2 legb2 dn2 vss vss nmos_lvt l=20n nfin={max(1,nint(24*s))} $ 4*6s fins: the slice's pull-down
Ndnb1 legb1 dn1 vss vss nmos_lvt l=20n nfin={max(1,nint(12*s))} $ 2*6s fins: the slice's pull-down
Ndnb0 legb0 dn0 vss vss nmos_lvt l=20n nfin={max(1,nint(6*s))} $ 1*6s fins: the slice's pull-down
Ndnbfix legbfix vdd vss vss nmos_lvt l=20n nfin={max(1,nint(108*s))} $ 18*6s fins: the slice's pull-down
rlegb5 legb5 out {4k/(32*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlegb4 legb4 out {4k/(16*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlegb3 legb3 out {4k/(8*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlegb2 legb2 out {4k/(4*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlegb1 legb1 out {4k/(2*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlegb0 legb0 out {4k/(1*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor
rlegbfix legbfix out {4k/(18*s)*res_scale} $ 4 kOhm/w: the slice's leg resistor

* WIRE LOADS
cwlega5 lega5 vss {0.15f*cap_scale} $ local wire
cwlega4 lega4 vss {0.15f*cap_scale} $ local wire
cwlega3 lega3 vss {0.15f*cap_scale} $ local wire
cwlega2 lega2 vss {0.15f*cap_scale} $ local wire
cwlega1 lega1 vss {0.15f*cap_scale} $ local wire
cwlega0 lega0 vss {0.15f*cap_scale} $ local wire
cwlegafix legafix vss {0.15f*cap_scale} $ local wire
cwlegb5 legb5 vss {0.15f*cap_scale} $ local wire
cwlegb4 legb4 vss {0.15f*cap_scale} $ local wire
cwlegb3 legb3 vss {0.15f*cap_scale} $ local wire
cwlegb2 legb2 vss {0.15f*cap_scale} $ local wire
cwlegb1 legb1 vss {0.15f*cap_scale} $ local wire
cwlegb0 legb0 vss {0.15f*cap_scale} $ local wire
cwlegbfix legbfix vss {0.15f*cap_scale} $ local wire
.ends

.subckt tx_replica d zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 tx_idle bal5 bal4 bal3 bal2 bal1 bal0 rep vdd vss

* INPUT STAGE
Ninp db d vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: sets d to rep equal to d to pad at tt
Ninn db d vss vss nmos_lvt l=20n nfin=13 $ 13 fins: sets d to rep equal to d to pad at tt

* STATIC CONTROLS
Nidlep idle_b tx_idle vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static, smallest balanced inverter
Nidlen idle_b tx_idle vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static, smallest balanced inverter
Ndnb5p dnb5 zq_dn5 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb5n dnb5 zq_dn5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb4p dnb4 zq_dn4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb4n dnb4 zq_dn4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb3p dnb3 zq_dn3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb3n dnb3 zq_dn3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb2p dnb2 zq_dn2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb2n dnb2 zq_dn2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb1p dnb1 zq_dn1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb1n dnb1 zq_dn1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb0p dnb0 zq_dn0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Ndnb0n dnb0 zq_dn0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb5p upb5 zq_up5 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb5n upb5 zq_up5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb4p upb4 zq_up4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb4n upb4 zq_up4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb3p upb3 zq_up3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb3n upb3 zq_up3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb2p upb2 zq_up2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb2n upb2 zq_up2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb1p upb1 zq_up1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb1n upb1 zq_up1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb0p upb0 zq_up0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static code inverter
Nupb0n upb0 zq_up0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static code inverter

* TRIM STEERING
* A trim stripe drives when its bit is set, and holds idle with the load otherwise. The sign bit
* works the other way round, so its 32-step stripe is driving at bal = 0.
Nhold4p1 hold4 idle_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold4p2 hold4 bal4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold4n1 hold4 idle_b hold4_stack vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold4n2 hold4_stack bal4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nholdb4p holdb4 hold4 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nholdb4n holdb4 hold4 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nhold3p1 hold3 idle_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold3p2 hold3 bal3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold3n1 hold3 idle_b hold3_stack vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold3n2 hold3_stack bal3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nholdb3p holdb3 hold3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nholdb3n holdb3 hold3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nhold2p1 hold2 idle_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold2p2 hold2 bal2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold2n1 hold2 idle_b hold2_stack vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold2n2 hold2_stack bal2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nholdb2p holdb2 hold2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nholdb2n holdb2 hold2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nhold1p1 hold1 idle_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold1p2 hold1 bal1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold1n1 hold1 idle_b hold1_stack vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold1n2 hold1_stack bal1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nholdb1p holdb1 hold1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nholdb1n holdb1 hold1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nhold0p1 hold0 idle_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold0p2 hold0 bal0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold0n1 hold0 idle_b hold0_stack vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nhold0n2 hold0_stack bal0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static NAND
Nholdb0p holdb0 hold0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nholdb0n holdb0 hold0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nholdb5p1 holdb5_stack tx_idle vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NOR
Nholdb5p2 holdb5 bal5 holdb5_stack vdd pmos_lvt l=20n nfin=2 $ 2 fins: static NOR
Nholdb5n1 holdb5 tx_idle vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static NOR
Nholdb5n2 holdb5 bal5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static NOR
Nhold5p hold5 holdb5 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static inverter
Nhold5n hold5 holdb5 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static inverter

* SHARED ENABLES
* The three large stripes share one enable per bit at the foot of each gate stack. Only the gate
* drivers' charge flows through it, never a leg current.
Npgen5 pg_stack5 zq_up5 vss vss nmos_lvt l=20n nfin=76 $ sum of the stripes' 2w fins
Nngen5 ng_stack5 dnb5 vdd vdd pmos_lvt l=20n nfin=76 $ sum of the stripes' 2w fins
Npgen4 pg_stack4 zq_up4 vss vss nmos_lvt l=20n nfin=38 $ sum of the stripes' 2w fins
Nngen4 ng_stack4 dnb4 vdd vdd pmos_lvt l=20n nfin=38 $ sum of the stripes' 2w fins
Npgen3 pg_stack3 zq_up3 vss vss nmos_lvt l=20n nfin=20 $ sum of the stripes' 2w fins
Nngen3 ng_stack3 dnb3 vdd vdd pmos_lvt l=20n nfin=20 $ sum of the stripes' 2w fins
Npgen2 pg_stack2 zq_up2 vss vss nmos_lvt l=20n nfin=10 $ sum of the stripes' 2w fins
Nngen2 ng_stack2 dnb2 vdd vdd pmos_lvt l=20n nfin=10 $ sum of the stripes' 2w fins
Npgen1 pg_stack1 zq_up1 vss vss nmos_lvt l=20n nfin=6 $ sum of the stripes' 2w fins
Nngen1 ng_stack1 dnb1 vdd vdd pmos_lvt l=20n nfin=6 $ sum of the stripes' 2w fins
Npgen0 pg_stack0 zq_up0 vss vss nmos_lvt l=20n nfin=6 $ sum of the stripes' 2w fins
Nngen0 ng_stack0 dnb0 vdd vdd pmos_lvt l=20n nfin=6 $ sum of the stripes' 2w fins
Npgenf pgf_stack vdd vss vss nmos_lvt l=20n nfin=44 $ sum of the fixed legs' 2w fins, always on
Nngenf ngf_stack vss vdd vdd pmos_lvt l=20n nfin=44 $ sum of the fixed legs' 2w fins, always on

* REPLICA DRIVER
xmain db tx_idle idle_b zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 pg_stack5 pg_stack4 pg_stack3 pg_stack2 pg_stack1 pg_stack0 ng_stack5 ng_stack4 ng_stack3 ng_stack2 ng_stack1 ng_stack0 pgf_stack ngf_stack rep vdd vss tx_replica_stripe s=0.3
xtrim5 db hold5 holdb5 zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 pg_stack5 pg_stack4 pg_stack3 pg_stack2 pg_stack1 pg_stack0 ng_stack5 ng_stack4 ng_stack3 ng_stack2 ng_stack1 ng_stack0 pgf_stack ngf_stack rep vdd vss tx_replica_stripe s=0.2
xtrim4 db hold4 holdb4 zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 pg_stack5 pg_stack4 pg_stack3 pg_stack2 pg_stack1 pg_stack0 ng_stack5 ng_stack4 ng_stack3 ng_stack2 ng_stack1 ng_stack0 pgf_stack ngf_stack rep vdd vss tx_replica_stripe s=0.1

* The four smallest trim stripes use stacked enable devices instead of per-leg gates. They carry
* a fifth of the replica's drive.
xtrim3 db hold3 holdb3 upb5 upb4 upb3 upb2 upb1 upb0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 rep vdd vss tx_replica_trim s=0.05
xtrim2 db hold2 holdb2 upb5 upb4 upb3 upb2 upb1 upb0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 rep vdd vss tx_replica_trim s=0.025
xtrim1 db hold1 holdb1 upb5 upb4 upb3 upb2 upb1 upb0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 rep vdd vss tx_replica_trim s=0.0125
xtrim0 db hold0 holdb0 upb5 upb4 upb3 upb2 upb1 upb0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 rep vdd vss tx_replica_trim s=0.00625

* SPLIT LOAD
xload upb5 upb4 upb3 upb2 upb1 upb0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 rep vdd vss tx_replica_load s=0.30625

* HALF PAD
* The metal capacitor is 15 fF short of half the pad's because the replica and load legs add that
* much more to rep than the driver adds to the pad. With it the two delays agree within 0.5 ps.
Nesdn rep vss vss vss nmos_rvt l=20n nfin=48 $ 48 fins: half the pad's clamp to vss
Nesdp rep vdd vdd vdd pmos_rvt l=20n nfin=48 $ 48 fins: half the pad's clamp to vdd
cbump rep vss {15f*cap_scale} $ half the pad's bump
cpad rep vss {7.5f*cap_scale} $ half the pad's metal less the legs' excess
cesdn rep vss {18.2f*cap_scale} $ half the pad's junctions to vss
cesdp rep vdd {18.2f*cap_scale} $ half the pad's junctions to vdd

* WIRE LOADS
cwdb db vss {0.15f*cap_scale} $ local wire
cwidle idle_b vss {0.15f*cap_scale} $ local wire
cwdnb5 dnb5 vss {0.15f*cap_scale} $ local wire
cwupb5 upb5 vss {0.15f*cap_scale} $ local wire
cwdnb4 dnb4 vss {0.15f*cap_scale} $ local wire
cwupb4 upb4 vss {0.15f*cap_scale} $ local wire
cwdnb3 dnb3 vss {0.15f*cap_scale} $ local wire
cwupb3 upb3 vss {0.15f*cap_scale} $ local wire
cwdnb2 dnb2 vss {0.15f*cap_scale} $ local wire
cwupb2 upb2 vss {0.15f*cap_scale} $ local wire
cwdnb1 dnb1 vss {0.15f*cap_scale} $ local wire
cwupb1 upb1 vss {0.15f*cap_scale} $ local wire
cwdnb0 dnb0 vss {0.15f*cap_scale} $ local wire
cwupb0 upb0 vss {0.15f*cap_scale} $ local wire
cwhold5 hold5 vss {0.15f*cap_scale} $ local wire
cwholdb5 holdb5 vss {0.15f*cap_scale} $ local wire
cwhold4 hold4 vss {0.15f*cap_scale} $ local wire
cwholdb4 holdb4 vss {0.15f*cap_scale} $ local wire
cwhold3 hold3 vss {0.15f*cap_scale} $ local wire
cwholdb3 holdb3 vss {0.15f*cap_scale} $ local wire
cwhold2 hold2 vss {0.15f*cap_scale} $ local wire
cwholdb2 holdb2 vss {0.15f*cap_scale} $ local wire
cwhold1 hold1 vss {0.15f*cap_scale} $ local wire
cwholdb1 holdb1 vss {0.15f*cap_scale} $ local wire
cwhold0 hold0 vss {0.15f*cap_scale} $ local wire
cwholdb0 holdb0 vss {0.15f*cap_scale} $ local wire
cwhold4s hold4_stack vss {0.15f*cap_scale} $ local wire
cwhold3s hold3_stack vss {0.15f*cap_scale} $ local wire
cwhold2s hold2_stack vss {0.15f*cap_scale} $ local wire
cwhold1s hold1_stack vss {0.15f*cap_scale} $ local wire
cwhold0s hold0_stack vss {0.15f*cap_scale} $ local wire
cwholdb5s holdb5_stack vss {0.15f*cap_scale} $ local wire
cwpgs5 pg_stack5 vss {0.15f*cap_scale} $ local wire
cwngs5 ng_stack5 vss {0.15f*cap_scale} $ local wire
cwpgs4 pg_stack4 vss {0.15f*cap_scale} $ local wire
cwngs4 ng_stack4 vss {0.15f*cap_scale} $ local wire
cwpgs3 pg_stack3 vss {0.15f*cap_scale} $ local wire
cwngs3 ng_stack3 vss {0.15f*cap_scale} $ local wire
cwpgs2 pg_stack2 vss {0.15f*cap_scale} $ local wire
cwngs2 ng_stack2 vss {0.15f*cap_scale} $ local wire
cwpgs1 pg_stack1 vss {0.15f*cap_scale} $ local wire
cwngs1 ng_stack1 vss {0.15f*cap_scale} $ local wire
cwpgs0 pg_stack0 vss {0.15f*cap_scale} $ local wire
cwngs0 ng_stack0 vss {0.15f*cap_scale} $ local wire
cwpgsf pgf_stack vss {0.15f*cap_scale} $ local wire
cwngsf ngf_stack vss {0.15f*cap_scale} $ local wire
.ends
