clk_div start-up phase after reset
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp

* SUPPLIES
vdiv vdd_div 0 {vdd}
vload vdd_load 0 {vdd}
vbench vdd_bench 0 {vdd}

* CKD, 8 GHZ
vck ckd_src 0 pwl(0 {vdd} 116.5p {vdd} 133.5p 0 179p 0 196p {vdd} 241.5p {vdd}) r=116.5p
xinck 0 vdd_bench ckd_src ckd_drv INVx3_ASAP7_75t_R
cckd ckd_drv 0 {3f*cap_scale}
vickd ckd_drv ckd 0

* RESET
* Released first while ckd is low (470 ps), then asserted again and released
* while ckd is high (2030 ps). Both releases must give the same phase.
vrst rst_src 0 pwl(0 0 461.5p 0 478.5p {vdd} 1691.5p {vdd} 1708.5p 0 2021.5p 0 2038.5p {vdd})
xinr 0 vdd_bench rst_src rst_drv INVx1_ASAP7_75t_R
crst rst_drv 0 {1f*cap_scale}
virst rst_drv rst 0

* DIVIDER AND ITS LOADS
xdiv ckd rst ck4g ck2g vdd_div 0 clk_div
cck4 ck4g 0 {3f*cap_scale}
cck2 ck2g 0 {3f*cap_scale}
xdma 0 ck4g ck2g qa3 qa2 qa1 qa0 vdd_load 0 rx_demux
xdmb 0 ck4g ck2g qb3 qb2 qb1 qb0 vdd_load 0 rx_demux
xfa0 0 vdd_load ck2g qa0 fa0 DFFHQNx1_ASAP7_75t_R
xfa1 0 vdd_load ck2g qa1 fa1 DFFHQNx1_ASAP7_75t_R
xfa2 0 vdd_load ck2g qa2 fa2 DFFHQNx1_ASAP7_75t_R
xfa3 0 vdd_load ck2g qa3 fa3 DFFHQNx1_ASAP7_75t_R
xfb0 0 vdd_load ck2g qb0 fb0 DFFHQNx1_ASAP7_75t_R
xfb1 0 vdd_load ck2g qb1 fb1 DFFHQNx1_ASAP7_75t_R
xfb2 0 vdd_load ck2g qb2 fb2 DFFHQNx1_ASAP7_75t_R
xfb3 0 vdd_load ck2g qb3 fb3 DFFHQNx1_ASAP7_75t_R

* Start from zero with reset asserted. The operating point of eight kit flops
* fails to converge, and nothing is read before reset is released.
.tran 1p 3.4n uic
.csparam supply={vdd}

.control
save v(ckd) v(rst) v(ck4g) v(ck2g) i(vdiv) i(vickd) i(virst)
run
let half = supply/2

* FIRST EDGES AFTER EACH RELEASE
meas tran release1 when v(rst)=$&half fall=1
meas tran release2 when v(rst)=$&half fall=2
meas tran ckd1 when v(ckd)=$&half fall=1 td=$&release1
meas tran ckd2 when v(ckd)=$&half fall=1 td=$&release2
meas tran ck4g1 when v(ck4g)=$&half rise=1 td=$&release1
meas tran ck4g2 when v(ck4g)=$&half rise=1 td=$&release2
meas tran ck2g1 when v(ck2g)=$&half rise=1 td=$&release1
meas tran ck2g2 when v(ck2g)=$&half rise=1 td=$&release2
let div4_delay_ps = (ck4g1 - ckd1)*1e12
let div2_delay_ps = (ck2g1 - ckd1)*1e12
let div4_delay_second_ps = (ck4g2 - ckd2)*1e12
let div2_delay_second_ps = (ck2g2 - ckd2)*1e12
echo "div4_delay_ps = $&div4_delay_ps"
echo "div2_delay_ps = $&div2_delay_ps"
echo "div4_delay_second_ps = $&div4_delay_second_ps"
echo "div2_delay_second_ps = $&div2_delay_second_ps"

* SAME PHASE FOR BOTH RELEASES
* Both outputs must rise on the first ckd falling edge after release.
let same = (abs(div4_delay_ps - div4_delay_second_ps) lt 2) and (abs(div2_delay_ps - div2_delay_second_ps) lt 2)
let first = (div4_delay_ps lt 62.5) and (div2_delay_ps lt 125)
let phase_ok = same and first
echo "phase_ok = $&phase_ok"

* STEADY STATE
meas tran ck4_up when v(ck4g)=$&half rise=1 td=2.6n
let before = ck4_up - 62.5e-12
meas tran ckd_dn when v(ckd)=$&half fall=1 td=$&before
meas tran ck4_dn when v(ck4g)=$&half fall=1 td=$&ck4_up
meas tran ck4_next when v(ck4g)=$&half rise=1 td=$&ck4_dn
meas tran ck2_up when v(ck2g)=$&half rise=1 td=2.6n
let ck4g_high_ps = (ck4_dn - ck4_up)*1e12
let ck4g_low_ps = (ck4_next - ck4_dn)*1e12
let ck4g_delay_ps = (ck4_up - ckd_dn)*1e12
let before = ck2_up - 62.5e-12
meas tran ck4_ref when v(ck4g)=$&half rise=1 td=$&before
let ck2g_after_ck4g_ps = (ck2_up - ck4_ref)*1e12
echo "ck4g_delay_ps = $&ck4g_delay_ps"
echo "ck4g_high_ps = $&ck4g_high_ps"
echo "ck4g_low_ps = $&ck4g_low_ps"
echo "ck2g_after_ck4g_ps = $&ck2g_after_ck4g_ps"
let low = 0.2*supply
let high = 0.8*supply
meas tran rise4 trig v(ck4g) val=$&low rise=1 td=$&ck4_dn targ v(ck4g) val=$&high rise=1 td=$&ck4_dn
meas tran ck2_dn when v(ck2g)=$&half fall=1 td=2.6n
meas tran rise2 trig v(ck2g) val=$&low rise=1 td=$&ck2_dn targ v(ck2g) val=$&high rise=1 td=$&ck2_dn
let ck4g_rise_ps = rise4*1e12
let ck2g_rise_ps = rise2*1e12
echo "ck4g_rise_ps = $&ck4g_rise_ps"
echo "ck2g_rise_ps = $&ck2g_rise_ps"

* POWER OVER TWO CK2G PERIODS
meas tran i_div avg i(vdiv) from=2.4n to=3.4n
let power_uw = -i_div*supply*1e6
echo "power_uw = $&power_uw"

* INPUT CHARGE ON ONE EDGE
meas tran ckd_up when v(ckd)=$&half rise=1 td=2.6n
let q_from = ckd_up - 20e-12
let q_to = ckd_up + 30e-12
meas tran q_ckd integ i(vickd) from=$&q_from to=$&q_to
let q_from = release2 - 30e-12
let q_to = release2 + 30e-12
meas tran q_rst integ i(virst) from=$&q_from to=$&q_to
let ckd_cin_ff = q_ckd/supply*1e15
let rst_cin_ff = -q_rst/supply*1e15
echo "ckd_cin_ff = $&ckd_cin_ff"
echo "rst_cin_ff = $&rst_cin_ff"

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
