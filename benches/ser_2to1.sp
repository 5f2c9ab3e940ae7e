ser_2to1 settle time into the 4:1 input
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp

* At ss_cold the off stacks leave nodes with almost no conductance, and the operating point fails
* or the transient stalls on tiny steps. A 10 GOhm shunt on every node costs under 0.1 nA a node.
.option rshunt=1e10

* SUPPLIES
vip vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* 2 GHZ CLOCK
* Every PWL below drives an inverting kit cell, so the pin level is the complement of the source.
vclk clk_src 0 pulse({vdd} 0 100p 17p 17p 233p 500p)
xclk_buf 0 vdd_bench clk_src clk_drive INVx3_ASAP7_75t_R
cw_clk clk_drive 0 {3f*cap_scale} $ clock wire between blocks
vsense_clk clk_drive clk 0

* DATA
* d0 = 0 and d1 = 1 for four words, then d0 = 1 and d1 = 0, so q rises and falls after both
* clock edges. The words change 30 ps after the 2 GHz edge, as the logic flops would.
vd0 d0_src 0 pwl(0 {vdd} 2130p {vdd} 2147p 0)
vd1 d1_src 0 pwl(0 0 2130p 0 2147p {vdd})
xd0_buf 0 vdd_bench d0_src d0_drive INVx2_ASAP7_75t_R
xd1_buf 0 vdd_bench d1_src d1_drive INVx2_ASAP7_75t_R
cw_d0 d0_drive 0 {1f*cap_scale} $ wire from the logic
cw_d1 d1_drive 0 {1f*cap_scale} $ wire from the logic
vsense_d0 d0_drive d0 0
vsense_d1 d1_drive d1 0

* DEVICE UNDER TEST
xdut d0 d1 clk q vdd 0 ser_2to1
cw_q q 0 {1f*cap_scale} $ wire to the 4:1

* 4:1 LOAD WITH ITS OWN CLOCKS
* ck2 and ck3 start high so that the operating point sees complementary flop clocks.
vck0 ck0_src 0 pulse({vdd} 0 100p 17p 17p 108p 250p)
vck1 ck1_src 0 pulse({vdd} 0 162.5p 17p 17p 108p 250p)
vck2 ck2_src 0 pulse(0 {vdd} 100p 17p 17p 108p 250p)
vck3 ck3_src 0 pulse(0 {vdd} 162.5p 17p 17p 108p 250p)
xck0_buf 0 vdd_bench ck0_src ck0 INVx3_ASAP7_75t_R
xck1_buf 0 vdd_bench ck1_src ck1 INVx3_ASAP7_75t_R
xck2_buf 0 vdd_bench ck2_src ck2 INVx3_ASAP7_75t_R
xck3_buf 0 vdd_bench ck3_src ck3 INVx3_ASAP7_75t_R
cw_ck0 ck0 0 {3f*cap_scale} $ clock wire between blocks
cw_ck1 ck1 0 {3f*cap_scale} $ clock wire between blocks
cw_ck2 ck2 0 {3f*cap_scale} $ clock wire between blocks
cw_ck3 ck3 0 {3f*cap_scale} $ clock wire between blocks
xload 0 0 0 q ck3 ck2 ck1 ck0 load_q vdd 0 ser_4to1
cw_load_q load_q 0 {5f*cap_scale} $ pre-driver inputs and wire

.control
set num_threads=1
tran 0.5p 3.4n

* LEVELS
let supply = v(vdd)[0]
let half = 0.5*supply
let low = 0.1*supply
let high = 0.9*supply

* SETTLE AFTER EACH EDGE AND DIRECTION
* Edges at the clk pin, with the words before 2.1 ns and after it.
meas tran settle_rise_clk_rise trig v(clk) val=$&half rise=1 td=1050p targ v(q) val=$&high rise=1 td=1050p
meas tran settle_fall_clk_fall trig v(clk) val=$&half fall=1 td=1300p targ v(q) val=$&low fall=1 td=1300p
meas tran settle_rise_clk_fall trig v(clk) val=$&half fall=1 td=2800p targ v(q) val=$&high rise=1 td=2800p
meas tran settle_fall_clk_rise trig v(clk) val=$&half rise=1 td=3050p targ v(q) val=$&low fall=1 td=3050p
meas tran delay_rise_clk_rise trig v(clk) val=$&half rise=1 td=1050p targ v(q) val=$&half rise=1 td=1050p
meas tran delay_fall_clk_fall trig v(clk) val=$&half fall=1 td=1300p targ v(q) val=$&half fall=1 td=1300p
meas tran delay_rise_clk_fall trig v(clk) val=$&half fall=1 td=2800p targ v(q) val=$&half rise=1 td=2800p
meas tran delay_fall_clk_rise trig v(clk) val=$&half rise=1 td=3050p targ v(q) val=$&half fall=1 td=3050p

let settle_ps = 1e12*max(max(settle_rise_clk_rise, settle_fall_clk_fall), max(settle_rise_clk_fall, settle_fall_clk_rise))
let delay_ps = 1e12*max(max(delay_rise_clk_rise, delay_fall_clk_fall), max(delay_rise_clk_fall, delay_fall_clk_rise))
let settle_min_ps = 1e12*min(min(settle_rise_clk_rise, settle_fall_clk_fall), min(settle_rise_clk_fall, settle_fall_clk_rise))
echo settle_ps = $&settle_ps
echo settle_min_ps = $&settle_min_ps
echo delay_ps = $&delay_ps

* INPUT CAPACITANCE
* Charge drawn through each pin over one rising and one falling edge, divided by the swing.
meas tran charge_clk_rise integ i(vsense_clk) from=1050p to=1250p
meas tran charge_clk_fall integ i(vsense_clk) from=1300p to=1500p
meas tran charge_d0_rise integ i(vsense_d0) from=2100p to=2300p
meas tran charge_d1_fall integ i(vsense_d1) from=2100p to=2300p
let cin_clk_ff = 1e15*(charge_clk_rise - charge_clk_fall)/(2*supply)
let cin_d0_ff = 1e15*charge_d0_rise/supply
let cin_d1_ff = -1e15*charge_d1_fall/supply
echo cin_clk_ff = $&cin_clk_ff
echo cin_d0_ff = $&cin_d0_ff
echo cin_d1_ff = $&cin_d1_ff

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
