.subckt tx_driver_leg x up dnb foot head out vdd vss params: w=1

* LEG PRE-DRIVER
Npgx pg x vdd vdd pmos_lvt l=20n nfin={max(1,nint(w))} $ w fins: pull-up gate off within the edge
Npgen pg up vdd vdd pmos_lvt l=20n nfin={max(1,nint(w))} $ w fins: static enable, matches the data device
Npgenn pg up foot vss nmos_lvt l=20n nfin={max(1,nint(2*w))} $ 2w fins: stacked on the half's shared data foot
Nngenp ng dnb head vdd pmos_lvt l=20n nfin={max(1,nint(2*w))} $ 2w fins: stacked under the half's shared data head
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

* SHARED DATA DEVICES
* Every leg of a half switches its gate stacks on the same data signal, so the data device of
* those stacks sits at the rail once for the half with the legs' fins summed.
Nfoota foota xa vss vss nmos_lvt l=20n nfin={max(1,nint(64*s))+max(1,nint(32*s))+max(1,nint(16*s))+max(1,nint(8*s))+max(1,nint(4*s))+max(1,nint(2*s))} $ sum of the legs' 2w fins
Nheada heada xa vdd vdd pmos_lvt l=20n nfin={max(1,nint(64*s))+max(1,nint(32*s))+max(1,nint(16*s))+max(1,nint(8*s))+max(1,nint(4*s))+max(1,nint(2*s))} $ sum of the legs' 2w fins
Nfootb footb xb vss vss nmos_lvt l=20n nfin={max(1,nint(64*s))+max(1,nint(32*s))+max(1,nint(16*s))+max(1,nint(8*s))+max(1,nint(4*s))+max(1,nint(2*s))} $ sum of the legs' 2w fins
Nheadb headb xb vdd vdd pmos_lvt l=20n nfin={max(1,nint(64*s))+max(1,nint(32*s))+max(1,nint(16*s))+max(1,nint(8*s))+max(1,nint(4*s))+max(1,nint(2*s))} $ sum of the legs' 2w fins

* HALF A, PULLS UP IN IDLE
xa5 xa up5 dnb5 foota heada out vdd vss tx_driver_leg w={32*s}
xa4 xa up4 dnb4 foota heada out vdd vss tx_driver_leg w={16*s}
xa3 xa up3 dnb3 foota heada out vdd vss tx_driver_leg w={8*s}
xa2 xa up2 dnb2 foota heada out vdd vss tx_driver_leg w={4*s}
xa1 xa up1 dnb1 foota heada out vdd vss tx_driver_leg w={2*s}
xa0 xa up0 dnb0 foota heada out vdd vss tx_driver_leg w={1*s}
xafix xa out vdd vss tx_driver_fixed w={18*s}

* HALF B, PULLS DOWN IN IDLE
xb5 xb up5 dnb5 footb headb out vdd vss tx_driver_leg w={32*s}
xb4 xb up4 dnb4 footb headb out vdd vss tx_driver_leg w={16*s}
xb3 xb up3 dnb3 footb headb out vdd vss tx_driver_leg w={8*s}
xb2 xb up2 dnb2 footb headb out vdd vss tx_driver_leg w={4*s}
xb1 xb up1 dnb1 footb headb out vdd vss tx_driver_leg w={2*s}
xb0 xb up0 dnb0 footb headb out vdd vss tx_driver_leg w={1*s}
xbfix xb out vdd vss tx_driver_fixed w={18*s}

* WIRE LOADS
cwxa xa vss {0.15f*cap_scale} $ local wire
cwxb xb vss {0.15f*cap_scale} $ local wire
cwxas xa_stack vss {0.15f*cap_scale} $ local wire
cwxbs xb_stack vss {0.15f*cap_scale} $ local wire
cwfoota foota vss {0.15f*cap_scale} $ local wire
cwheada heada vss {0.15f*cap_scale} $ local wire
cwfootb footb vss {0.15f*cap_scale} $ local wire
cwheadb headb vss {0.15f*cap_scale} $ local wire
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
