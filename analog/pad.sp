.subckt pad pad vdd vss

* ESD CLAMPS
Nesdn pad vss vss vss nmos_rvt l=20n nfin=96 $ 96 fins: off-state clamp to vss, 1.1 fF at mid-rail
Nesdp pad vdd vdd vdd pmos_rvt l=20n nfin=96 $ 96 fins: off-state clamp to vdd, 1.1 fF at mid-rail

* BUMP, PAD AND JUNCTIONS
cbump pad vss {30f*cap_scale} $ micro-bump
cpad pad vss {45f*cap_scale} $ pad metal and landing
cesdn pad vss {36.4f*cap_scale} $ clamp junctions to vss, 150 fF total with the clamps at tt
cesdp pad vdd {36.4f*cap_scale} $ clamp junctions to vdd, 150 fF total with the clamps at tt
.ends
