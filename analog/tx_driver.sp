.subckt tx_driver_leg x up dnb pg_stack ng_stack out vdd vss params: w=1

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

.subckt tx_driver_fixed x out vdd vss params: w=1

* LEG PRE-DRIVER
* The fixed leg's two gates carry the same signal, so one inverter drives both. Each side holds
* the fins of the two gate drivers it replaces.
Ngp g x vdd vdd pmos_lvt l=20n nfin={2*max(1,nint(w))} $ 2w fins: both gate drivers' pull-ups
Ngn g x vss vss nmos_lvt l=20n nfin={2*max(1,nint(w))} $ 2w fins: both gate drivers' pull-downs

* LEG
Nup leg g vdd vdd pmos_lvt l=20n nfin={max(1,nint(8*w))} $ 8w fins: about 1 kOhm/w, a fifth of the leg
Ndn leg g vss vss nmos_lvt l=20n nfin={max(1,nint(6*w))} $ 6w fins: about 1 kOhm/w, a fifth of the leg
rleg leg out {4k/w*res_scale} $ 4 kOhm/w: leg near 5 kOhm/w, FET share small for linearity

* WIRE LOADS
cwg g vss {0.15f*cap_scale} $ local wire
cwleg leg vss {0.15f*cap_scale} $ local wire
.ends

.subckt tx_driver_stripe db hold holdb up5 up4 up3 up2 up1 up0 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 out vdd vss params: s=1

* IDLE STEERING
Nxap1 xa db vdd vdd pmos_lvt l=20n nfin={max(1,nint(24*s))} $ 24s fins: fanout 6 into the half's leg gates
Nxap2 xa holdb vdd vdd pmos_lvt l=20n nfin={max(1,nint(24*s))} $ 24s fins: static steering input
Nxan1 xa db xa_stack vss nmos_lvt l=20n nfin={max(1,nint(48*s))} $ 48s fins: stacked pair, balances the rise
Nxan2 xa_stack holdb vss vss nmos_lvt l=20n nfin={max(1,nint(48*s))} $ 48s fins: stacked with the data device
Nxbp1 xb_stack hold vdd vdd pmos_lvt l=20n nfin={max(1,nint(48*s))} $ 48s fins: stacked pair, balances the fall
Nxbp2 xb db xb_stack vdd pmos_lvt l=20n nfin={max(1,nint(48*s))} $ 48s fins: stacked with the steering device
Nxbn1 xb db vss vss nmos_lvt l=20n nfin={max(1,nint(24*s))} $ 24s fins: fanout 6 into the half's leg gates
Nxbn2 xb hold vss vss nmos_lvt l=20n nfin={max(1,nint(24*s))} $ 24s fins: static steering input

* SHARED ENABLES
* The two halves of a bit share the enable at the foot of their gate stacks. They switch together
* except in idle, when the stacks are static.
Npgen5 pg_stack5 up5 vss vss nmos_lvt l=20n nfin={2*max(1,nint(64*s))} $ 2 x 2w fins: one enable for both halves
Nngen5 ng_stack5 dnb5 vdd vdd pmos_lvt l=20n nfin={2*max(1,nint(64*s))} $ 2 x 2w fins: one enable for both halves
Npgen4 pg_stack4 up4 vss vss nmos_lvt l=20n nfin={2*max(1,nint(32*s))} $ 2 x 2w fins: one enable for both halves
Nngen4 ng_stack4 dnb4 vdd vdd pmos_lvt l=20n nfin={2*max(1,nint(32*s))} $ 2 x 2w fins: one enable for both halves
Npgen3 pg_stack3 up3 vss vss nmos_lvt l=20n nfin={2*max(1,nint(16*s))} $ 2 x 2w fins: one enable for both halves
Nngen3 ng_stack3 dnb3 vdd vdd pmos_lvt l=20n nfin={2*max(1,nint(16*s))} $ 2 x 2w fins: one enable for both halves
Npgen2 pg_stack2 up2 vss vss nmos_lvt l=20n nfin={2*max(1,nint(8*s))} $ 2 x 2w fins: one enable for both halves
Nngen2 ng_stack2 dnb2 vdd vdd pmos_lvt l=20n nfin={2*max(1,nint(8*s))} $ 2 x 2w fins: one enable for both halves
Npgen1 pg_stack1 up1 vss vss nmos_lvt l=20n nfin={2*max(1,nint(4*s))} $ 2 x 2w fins: one enable for both halves
Nngen1 ng_stack1 dnb1 vdd vdd pmos_lvt l=20n nfin={2*max(1,nint(4*s))} $ 2 x 2w fins: one enable for both halves
Npgen0 pg_stack0 up0 vss vss nmos_lvt l=20n nfin={2*max(1,nint(2*s))} $ 2 x 2w fins: one enable for both halves
Nngen0 ng_stack0 dnb0 vdd vdd pmos_lvt l=20n nfin={2*max(1,nint(2*s))} $ 2 x 2w fins: one enable for both halves

* HALF A, PULLS UP IN IDLE
xa5 xa up5 dnb5 pg_stack5 ng_stack5 out vdd vss tx_driver_leg w={32*s}
xa4 xa up4 dnb4 pg_stack4 ng_stack4 out vdd vss tx_driver_leg w={16*s}
xa3 xa up3 dnb3 pg_stack3 ng_stack3 out vdd vss tx_driver_leg w={8*s}
xa2 xa up2 dnb2 pg_stack2 ng_stack2 out vdd vss tx_driver_leg w={4*s}
xa1 xa up1 dnb1 pg_stack1 ng_stack1 out vdd vss tx_driver_leg w={2*s}
xa0 xa up0 dnb0 pg_stack0 ng_stack0 out vdd vss tx_driver_leg w={1*s}
xafix xa out vdd vss tx_driver_fixed w={18*s}

* HALF B, PULLS DOWN IN IDLE
xb5 xb up5 dnb5 pg_stack5 ng_stack5 out vdd vss tx_driver_leg w={32*s}
xb4 xb up4 dnb4 pg_stack4 ng_stack4 out vdd vss tx_driver_leg w={16*s}
xb3 xb up3 dnb3 pg_stack3 ng_stack3 out vdd vss tx_driver_leg w={8*s}
xb2 xb up2 dnb2 pg_stack2 ng_stack2 out vdd vss tx_driver_leg w={4*s}
xb1 xb up1 dnb1 pg_stack1 ng_stack1 out vdd vss tx_driver_leg w={2*s}
xb0 xb up0 dnb0 pg_stack0 ng_stack0 out vdd vss tx_driver_leg w={1*s}
xbfix xb out vdd vss tx_driver_fixed w={18*s}

* WIRE LOADS
cwxa xa vss {0.15f*cap_scale} $ local wire
cwxb xb vss {0.15f*cap_scale} $ local wire
cwxas xa_stack vss {0.15f*cap_scale} $ local wire
cwxbs xb_stack vss {0.15f*cap_scale} $ local wire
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
.ends
.subckt tx_driver d zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 zq_dn5 zq_dn4 zq_dn3 zq_dn2 zq_dn1 zq_dn0 tx_idle pad vdd vss

* INPUT STAGE
Ninp db d vdd vdd pmos_lvt l=20n nfin=20 $ 20 fins: about 2 fF on d with the pull-down
Ninn db d vss vss nmos_lvt l=20n nfin=16 $ 16 fins: fanout 4 into both steering gates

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

* SLICES
xslices db tx_idle idle_b zq_up5 zq_up4 zq_up3 zq_up2 zq_up1 zq_up0 dnb5 dnb4 dnb3 dnb2 dnb1 dnb0 pad vdd vss tx_driver_stripe s=1

* WIRE LOADS
cwdb db vss {0.15f*cap_scale} $ local wire
cwidle idle_b vss {0.15f*cap_scale} $ local wire
cwdnb5 dnb5 vss {0.15f*cap_scale} $ local wire
cwdnb4 dnb4 vss {0.15f*cap_scale} $ local wire
cwdnb3 dnb3 vss {0.15f*cap_scale} $ local wire
cwdnb2 dnb2 vss {0.15f*cap_scale} $ local wire
cwdnb1 dnb1 vss {0.15f*cap_scale} $ local wire
cwdnb0 dnb0 vss {0.15f*cap_scale} $ local wire
.ends
