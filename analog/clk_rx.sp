.subckt clk_rx pad_clk ck vdd vss
* TERMINATION
* The series capacitor blocks DC so that the termination burns no static power.
rt pad_clk term {50*res_scale} $ 50 Ohm line
ct term vss {2p*cap_scale} $ 10 Ohm at 8 GHz, charges to the line's mid-level in 1 ns
cterm term vss {0.15f*cap_scale} $ local wire

* AC COUPLING AND SELF-BIASED RECEIVER
cc pad_clk rin {100f*cap_scale} $ 20 times the receiver input
rf r1 rin {20k*res_scale} $ 80 MHz corner with the coupling capacitor
crin rin vss {0.15f*cap_scale} $ local wire
Nr1p r1 rin vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: gain near 5 at its trip point
Nr1n r1 rin vss vss nmos_lvt l=20n nfin=4 $ 4 fins: gain near 5 at its trip point
cr1 r1 vss {0.15f*cap_scale} $ local wire

* RESTORING INVERTERS
Nr2p r2 r1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: same trip point as the receiver
Nr2n r2 r1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: same trip point as the receiver
cr2 r2 vss {0.15f*cap_scale} $ local wire
Nr3p r3 r2 vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: fanout 2
Nr3n r3 r2 vss vss nmos_lvt l=20n nfin=8 $ 8 fins: fanout 2
cr3 r3 vss {0.15f*cap_scale} $ local wire
Nr4p ck r3 vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: drives the 32-fin deskew input and wire
Nr4n ck r3 vss vss nmos_lvt l=20n nfin=16 $ 16 fins: drives the 32-fin deskew input and wire
.ends
