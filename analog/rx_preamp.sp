.subckt rx_preamp line rep outp outn vdd vss

* LEVEL SHIFT
* The divider passes 0.35 of the input toward 0.48 V, which keeps the conducting
* gate between 0.37 and 0.56 V over the four states. Toward vdd alone, as a
* 1k/1k shift, the line-side gate reached 0.7 V and the pair went into triode.
rlin line lsp {1.5k*res_scale} $ sets the 0.35 pass ratio with rlup and rldn
rlup lsp vdd {1.2k*res_scale} $ with rldn, pulls the pair gates toward 0.48 V
rldn lsp vss {2.6k*res_scale} $ with rlup, pulls the pair gates toward 0.48 V
rrin rep lsn {1.5k*res_scale} $ matches rlin, so replica and line see the same load
rrup lsn vdd {1.2k*res_scale} $ matches rlup
rrdn lsn vss {2.6k*res_scale} $ matches rldn

* PAIR
Nlin outn lsp tail vss nmos_slvt l=20n nfin=32 $ 32 fins: moderate inversion, keeps the source high for tail headroom
Nrep outp lsn tail vss nmos_slvt l=20n nfin=32 $ matches Nlin
Ntail tail tg vss vss nmos_rvt l=20n nfin=128 $ 128 fins: keeps its current with under 0.1 V across it in the lowest state
rloadn vdd outn {2.5k*res_scale} $ 2.5k: bandwidth above 30 GHz into both slicers
rloadp vdd outp {2.5k*res_scale} $ matches rloadn

* BLEED CURRENT
Nbleedn outn bias vdd vdd pmos_lvt l=20n nfin=12 $ carries part of the pair current so rloadn drops only 0.2 V
Nbleedp outp bias vdd vdd pmos_lvt l=20n nfin=12 $ matches Nbleedn
Nbias bias bias vdd vdd pmos_lvt l=20n nfin=4 $ one third of a bleeder
rbias bias vss {6k*res_scale} $ about 60 uA of mirror reference

* COMMON-MODE FEEDBACK
* The amplifier compares the output common mode with a supply ratio and drives
* the tail. Without it the tail current rose 20% from the lowest to the highest
* state through the tail's drain conductance.
rcmn outn cm {20k*res_scale} $ senses the output common mode, 8x rloadn
rcmp outp cm {20k*res_scale} $ matches rcmn
rref1 vdd ref {8.8k*res_scale} $ with rref2, sets the 0.55 V output common mode at 0.7 V
rref2 ref vss {31.2k*res_scale} $ with rref1, 17 uA from vdd
Nsense am cm amptail vss nmos_slvt l=20n nfin=4 $ 4 fins: light load on the sense node
Nref tg ref amptail vss nmos_slvt l=20n nfin=4 $ matches Nsense
Nmirror am am vdd vdd pmos_slvt l=20n nfin=4 $ diode of the mirror load
Nmirror2 tg am vdd vdd pmos_slvt l=20n nfin=4 $ matches Nmirror, drives the tail gate
Namptail amptail abias vss vss nmos_rvt l=20n nfin=4 $ twice the reference
Nabias abias abias vss vss nmos_rvt l=20n nfin=2 $ amplifier tail reference
rabias vdd abias {10k*res_scale} $ about 35 uA of reference

* WIRE LOADS
clsp lsp vss {0.15f*cap_scale*rx_wire_scale} $ input-side wire
clsn lsn vss {0.15f*cap_scale*rx_wire_scale} $ input-side wire
ctail tail vss {0.15f*cap_scale*rx_wire_scale} $ input-side wire
ctg tg vss {0.15f*cap_scale} $ local wire
ccm cm vss {0.15f*cap_scale} $ local wire
cbias bias vss {0.15f*cap_scale} $ local wire
cref ref vss {0.15f*cap_scale} $ local wire
cam am vss {0.15f*cap_scale} $ local wire
camptail amptail vss {0.15f*cap_scale} $ local wire
cabias abias vss {0.15f*cap_scale} $ local wire
.ends
