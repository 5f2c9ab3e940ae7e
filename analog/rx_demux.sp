.subckt rx_demux_latch d en enb qn q vdd vss
* INPUT CLOCKED INVERTER
Nip1 ip d vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: settles inside 20 ps at ss
Nip2 qn enb ip vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches the data device
Nin2 qn en in vss nmos_lvt l=20n nfin=2 $ 2 fins: clock device at the storage node
Nin1 in d vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the clock device
* OUTPUT INVERTER
Nop q qn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: capture flop and 1 fF of wire
Non q qn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: capture flop and 1 fF of wire
* KEEPER
Nfp1 fp q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nfp2 qn en fp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nfn2 qn enb fn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nfn1 fn q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper only
c1 ip vss {0.15f*cap_scale} $ local wire
c2 in vss {0.15f*cap_scale} $ local wire
c3 fp vss {0.15f*cap_scale} $ local wire
c4 fn vss {0.15f*cap_scale} $ local wire
.ends

.subckt rx_demux d ck4g ck2g q3 q2 q1 q0 vdd vss
* LOCAL CLOCKS
Nc4p c4b ck4g vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: five latches on ck4g
Nc4n c4b ck4g vss vss nmos_lvt l=20n nfin=2 $ 2 fins: five latches on ck4g
Nc2p c2b ck2g vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: six latches at 2 GHz
Nc2n c2b ck2g vss vss nmos_lvt l=20n nfin=1 $ 1 fin: six latches at 2 GHz

* FIRST 1:2 ON CK4G, BOTH OUTPUTS MOVE AFTER CK4G FALLS
* Latches hand over on the inverting storage node, so during clock overlap
* each stage can only pull in the direction that the next one ignores.
xp1 d ck4g c4b p1 p1b vdd vss rx_demux_latch
xp2 p1 c4b ck4g late lateb vdd vss rx_demux_latch
xr1 d c4b ck4g r1 r1b vdd vss rx_demux_latch
xr2 r1 ck4g c4b r2 r2b vdd vss rx_demux_latch
xr3 r2 c4b ck4g earlyb early vdd vss rx_demux_latch

* SECOND 1:2 ON CK2G
* The single latches on q3 and q2 settle in the middle of the ck2g low phase
* and close on the same rising edge that the capture flops use.
xl1 lateb ck2g c2b l1 l1b vdd vss rx_demux_latch
xl2 l1 c2b ck2g l2 q1 vdd vss rx_demux_latch
xl3 late c2b ck2g l3 q3 vdd vss rx_demux_latch
xe1 earlyb ck2g c2b e1 e1b vdd vss rx_demux_latch
xe2 e1 c2b ck2g e2 q0 vdd vss rx_demux_latch
xe3 early c2b ck2g e3 q2 vdd vss rx_demux_latch

* LOCAL WIRES
c1 c4b vss {0.15f*cap_scale} $ local wire
c2 c2b vss {0.15f*cap_scale} $ local wire
c3 p1 vss {0.15f*cap_scale} $ local wire
c4 p1b vss {0.15f*cap_scale} $ local wire
c5 r1 vss {0.15f*cap_scale} $ local wire
c6 r1b vss {0.15f*cap_scale} $ local wire
c7 r2 vss {0.15f*cap_scale} $ local wire
c8 r2b vss {0.15f*cap_scale} $ local wire
c9 late vss {0.15f*cap_scale} $ local wire
c10 lateb vss {0.15f*cap_scale} $ local wire
c11 early vss {0.15f*cap_scale} $ local wire
c12 earlyb vss {0.15f*cap_scale} $ local wire
c13 l1 vss {0.15f*cap_scale} $ local wire
c14 l1b vss {0.15f*cap_scale} $ local wire
c15 l2 vss {0.15f*cap_scale} $ local wire
c16 l3 vss {0.15f*cap_scale} $ local wire
c17 e1 vss {0.15f*cap_scale} $ local wire
c18 e1b vss {0.15f*cap_scale} $ local wire
c19 e2 vss {0.15f*cap_scale} $ local wire
c20 e3 vss {0.15f*cap_scale} $ local wire
.ends
