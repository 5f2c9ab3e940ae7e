* A pair with a trimmed load, for the mismatch rewriting
.subckt trim_leg node en vdd vss fins=1 ctrim=0.1f
Nsw node en plate vdd pmos_slvt l=20n nfin={fins} $ switch
cplate plate vss {ctrim*cap_scale}
.ends

.subckt pair inp inn outp outn tail vdd vss
Ninp outn inp tail vss nmos_slvt l=20n nfin=16
Ninn outp inn tail vss
+ nmos_slvt l=20n nfin=16
Ntail tail vdd vss vss nmos_rvt l=20n nfin=4
rloadp vdd outp {2.5k*res_scale}
rloadn vdd outn {2.5k*res_scale}
xleg outn vss vdd vss trim_leg fins=4 ctrim=1.44f
xleg_small outp vss vdd vss trim_leg
.ends

.subckt pair_bjt inp outp vdd vss
Ninp outp inp vss vss nmos_slvt l=20n nfin=4
q1 outp inp vss npn
.ends

.subckt pair_no_fins inp outp vdd vss
Ninp outp inp vss vss nmos_slvt l=20n
.ends

.subckt pair_loose_fins inp outp vdd vss
Ninp outp inp vss vss nmos_slvt l=20n nfin={width}
.ends
