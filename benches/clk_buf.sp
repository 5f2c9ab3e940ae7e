clk_buf skew and edges
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.option klu

* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* 8 GHZ CLOCK
vsrc src 0 pwl(0 0 20p 0 38p {vdd} 82.5p {vdd} 100.5p 0 145p 0 r=20p)
xin1 0 vdd_bench src s1 INVx2_ASAP7_75t_R
xin2 0 vdd_bench s1 s2 INVx4_ASAP7_75t_R
xin3 0 vdd_bench s2 s3 INVx4_ASAP7_75t_R
xin4 0 vdd_bench s3 ckd INVx8_ASAP7_75t_R
cckd ckd 0 {3f*cap_scale}
cdiv ckd 0 {2f*cap_scale}

* DEVICE AND SLICER CLOCK LOADS
xdut ckd clk clkb vdd 0 clk_buf
cclk clk 0 {7f*cap_scale}
cclkb clkb 0 {7f*cap_scale}

.control
tran 1p 1.5n
let half = v(vdd)[0]/2
let low = v(vdd)[0]*0.2
let high = v(vdd)[0]*0.8
meas tran ckd_rise when v(ckd)=$&half rise=8
meas tran clk_rise when v(clk)=$&half rise=8
meas tran clkb_fall when v(clkb)=$&half fall=8
meas tran ckd_fall when v(ckd)=$&half fall=8
meas tran clk_fall when v(clk)=$&half fall=8
meas tran clkb_rise when v(clkb)=$&half rise=8
meas tran r20 when v(clk)=$&low rise=8
meas tran r80 when v(clk)=$&high rise=8
meas tran f80 when v(clk)=$&high fall=8
meas tran f20 when v(clk)=$&low fall=8
meas tran br20 when v(clkb)=$&low rise=8
meas tran br80 when v(clkb)=$&high rise=8
meas tran current avg i(vdd) from=0.9n to=1.4n
let skew_rise_ps = (clkb_fall - clk_rise)*1e12
let skew_fall_ps = (clkb_rise - clk_fall)*1e12
let delay_ps = (clk_rise - ckd_rise)*1e12
let delay_b_ps = (clkb_fall - ckd_rise)*1e12
let rise_ps = (r80 - r20)*1e12
let fall_ps = (f20 - f80)*1e12
let rise_b_ps = (br80 - br20)*1e12
let power_uw = -current*v(vdd)[0]*1e6
echo "skew_rise_ps = $&skew_rise_ps"
echo "skew_fall_ps = $&skew_fall_ps"
echo "delay_ps = $&delay_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise_b_ps = $&rise_b_ps"
echo "power_uw = $&power_uw"

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
