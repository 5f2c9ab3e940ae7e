.subckt rx_slicer_series sign bit node vdd vss ctrim=0.1f
* The two low bits cannot be a switched capacitor to vss, because the plate wire
* alone is worth more than one step. Here the series capacitor is grounded to
* vdd when enabled and floats on the plate wire when not, and the difference is
* the bit weight. Off, the plate sits near vdd and never turns the PMOS on.
Npa en sign vdd vdd pmos_slvt l=20n nfin=1 $ static code logic
Npb en bit vdd vdd pmos_slvt l=20n nfin=1 $ static code logic
Nna en sign mid vss nmos_slvt l=20n nfin=1 $ static code logic
Nnb mid bit vss vss nmos_slvt l=20n nfin=1 $ static code logic
Nsw plate en vdd vdd pmos_slvt l=20n nfin=1 $ 1 fin: the plate holds under 0.3 fF
cseries node plate {ctrim*cap_scale} $ sized so that on minus off is the bit weight
cen en vss {0.15f*cap_scale} $ local wire
cmid mid vss {0.15f*cap_scale} $ local wire
cwire plate vss {0.15f*cap_scale} $ local wire, sets the off weight
.ends

.subckt rx_slicer_switch sign bit node clk vdd vss fins=1 ctrim=0.1f reset=1
* A PMOS passes the precharge level in full, so the capacitor joins the node from
* the start of evaluation. Off, the plate leaks up to vdd and stays there.
* Recharged only through the switch and the node's own reset, the whole trim left
* outn about 70 mV low at the next evaluation at ss_hot, and the slicer at ofs +63
* or -63 repeated its last decision. Each plate therefore has its own reset.
Npa en sign vdd vdd pmos_slvt l=20n nfin=1 $ static code logic
Npb en bit vdd vdd pmos_slvt l=20n nfin=1 $ static code logic
Nna en sign mid vss nmos_slvt l=20n nfin=1 $ static code logic
Nnb mid bit vss vss nmos_slvt l=20n nfin=1 $ static code logic
Nsw node en plate vdd pmos_slvt l=20n nfin={fins} $ fins follow the capacitor, so every bit has the same time constant
Nrst plate clk vdd vdd pmos_slvt l=20n nfin={reset} $ half the switch's fins (one at least), so the plates recharge alike
cplate plate vss {ctrim*cap_scale} $ binary weight once the plate wire is added
cen en vss {0.15f*cap_scale} $ local wire
cmid mid vss {0.15f*cap_scale} $ local wire
cwire plate vss {0.15f*cap_scale} $ local wire, part of the bit weight
.ends

.subckt rx_slicer inp inn clk ofs6 ofs5 ofs4 ofs3 ofs2 ofs1 ofs0 q vdd vss

* STRONGARM
Ntail tail clk vss vss nmos_slvt l=20n nfin=32 $ 32 fins: 21 ps clk-to-q for 5 mV at tt, 28 ps at ss_hot
Ninp xp inp tail vss nmos_slvt l=20n nfin=24 $ 24 fins: 4 mV offset sigma per device
Ninn xn inn tail vss nmos_slvt l=20n nfin=24 $ matches Ninp
* The drains fall by most of vdd when the tail turns on, and their gate-drain coupling pulled
* the two inputs apart by up to 25 mV at the sampling edge. Each input also couples to the
* opposite drain, so the two cancel.
cneutp inp xn {0.6f*cap_scale} $ 0.6 fF: about the input pair's gate-drain capacitance
cneutn inn xp {0.6f*cap_scale} $ matches cneutp
Nlatp outn outp xp vss nmos_slvt l=20n nfin=12 $ half the input pair
Nlatn outp outn xn vss nmos_slvt l=20n nfin=12 $ matches Nlatp
Nlpp outn outp vdd vdd pmos_slvt l=20n nfin=8 $ pull-up of the regenerating pair
Nlpn outp outn vdd vdd pmos_slvt l=20n nfin=8 $ matches Nlpp
Nrop outn clk vdd vdd pmos_slvt l=20n nfin=6 $ half the latch pull-up, precharges outn in the 62.5 ps low phase
Nron outp clk vdd vdd pmos_slvt l=20n nfin=6 $ matches Nrop
Nrxp xp clk vdd vdd pmos_slvt l=20n nfin=4 $ clears the memory on xp between samples
Nrxn xn clk vdd vdd pmos_slvt l=20n nfin=4 $ matches Nrxp

* SR LATCH
* Inverters isolate the StrongARM from the latch. Driving the latch directly
* made the gate load of outn and outp depend on the stored bit, which showed as
* 6 mV of hysteresis.
Nbsp set outn vdd vdd pmos_slvt l=20n nfin=8 $ set buffer, PMOS twice the NMOS for equal edges
Nbsn set outn vss vss nmos_slvt l=20n nfin=4 $ set buffer, precharge holds it low
Nbrp rst outp vdd vdd pmos_slvt l=20n nfin=8 $ matches Nbsp
Nbrn rst outp vss vss nmos_slvt l=20n nfin=4 $ matches Nbsn
Nqp1 m1 rst vdd vdd pmos_slvt l=20n nfin=16 $ series pull-up of the NOR, 16 fins for the q rise
Nqp2 q qb m1 vdd pmos_slvt l=20n nfin=16 $ series pull-up of the NOR
Nqn1 q rst vss vss nmos_slvt l=20n nfin=8 $ pulls q down into the wire and demux input
Nqn2 q qb vss vss nmos_slvt l=20n nfin=4 $ holding pull-down
Nbp1 m2 set vdd vdd pmos_slvt l=20n nfin=16 $ matches Nqp1
Nbp2 qb q m2 vdd pmos_slvt l=20n nfin=16 $ matches Nqp2
Nbn1 qb set vss vss nmos_slvt l=20n nfin=8 $ matches Nqn1
Nbn2 qb q vss vss nmos_slvt l=20n nfin=4 $ matches Nqn2

* OFFSET TRIM
* A positive sign loads outn, which slows the inp side and moves the threshold
* up. Bit 5 is made about 4% heavier than binary, because a large capacitor moves
* the threshold less per fF and the step from 31 to 32 fell to zero at ff_cold.
Nsinv signb ofs6 vdd vdd pmos_slvt l=20n nfin=1 $ static code logic, minimum size
Nsinn signb ofs6 vss vss nmos_slvt l=20n nfin=1 $ static code logic, minimum size
xtp5 ofs6 ofs5 outn clk vdd vss rx_slicer_switch fins=8 ctrim=3.11f reset=4
xtp4 ofs6 ofs4 outn clk vdd vss rx_slicer_switch fins=4 ctrim=1.44f reset=2
xtp3 ofs6 ofs3 outn clk vdd vss rx_slicer_switch fins=2 ctrim=0.655f reset=1
xtp2 ofs6 ofs2 outn clk vdd vss rx_slicer_switch fins=1 ctrim=0.245f reset=1
xtp1 ofs6 ofs1 outn vdd vss rx_slicer_series ctrim=0.314f
xtp0 ofs6 ofs0 outn vdd vss rx_slicer_series ctrim=0.192f
xtn5 signb ofs5 outp clk vdd vss rx_slicer_switch fins=8 ctrim=3.11f reset=4
xtn4 signb ofs4 outp clk vdd vss rx_slicer_switch fins=4 ctrim=1.44f reset=2
xtn3 signb ofs3 outp clk vdd vss rx_slicer_switch fins=2 ctrim=0.655f reset=1
xtn2 signb ofs2 outp clk vdd vss rx_slicer_switch fins=1 ctrim=0.245f reset=1
xtn1 signb ofs1 outp vdd vss rx_slicer_series ctrim=0.314f
xtn0 signb ofs0 outp vdd vss rx_slicer_series ctrim=0.192f

* WIRE LOADS
cxp xp vss {0.15f*cap_scale*rx_wire_scale} $ input-side wire
cxn xn vss {0.15f*cap_scale*rx_wire_scale} $ input-side wire
ctail tail vss {0.15f*cap_scale*rx_wire_scale} $ input-side wire
coutp outp vss {0.15f*cap_scale} $ local wire
coutn outn vss {0.15f*cap_scale} $ local wire
cqbw qb vss {0.15f*cap_scale} $ local wire
cm1 m1 vss {0.15f*cap_scale} $ local wire
cset set vss {0.15f*cap_scale} $ local wire
crst rst vss {0.15f*cap_scale} $ local wire
cm2 m2 vss {0.15f*cap_scale} $ local wire
csignb signb vss {0.15f*cap_scale} $ local wire
.ends
