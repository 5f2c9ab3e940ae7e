rx_demux bit errors and timing margins against slicer clk-to-q
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp

* SUPPLIES
vdiv vdd_div 0 {vdd}
vdm vdd_dm 0 {vdd}
vbench vdd_bench 0 {vdd}

* CKD, 8 GHZ, AND RESET RELEASED BETWEEN EDGES
vck ckd_src 0 pwl(0 {vdd} 116.5p {vdd} 133.5p 0 179p 0 196p {vdd} 241.5p {vdd}) r=116.5p
xinck 0 vdd_bench ckd_src ckd INVx3_ASAP7_75t_R
cckd ckd 0 {3f*cap_scale}
vrst rst_src 0 pwl(0 0 461.5p 0 478.5p {vdd})
xinr 0 vdd_bench rst_src rst INVx1_ASAP7_75t_R
crst rst 0 {1f*cap_scale}

* DIVIDER AND CLOCK WIRES
xdiv ckd rst ck4g ck2g vdd_div 0 clk_div
cck4 ck4g 0 {3f*cap_scale}
cck2 ck2g 0 {3f*cap_scale}
vick4 ck4g ck4g_a 0
vick2 ck2g ck2g_a 0

* SLICER OUTPUTS
* The PWL sources vda and vdb and the compose lines of the expected words are printed by
* benches/gen/rx_demux_streams.py.
* Each bit changes 10 ps (clock buffer) plus the clk-to-q after the ckd rising
* edge that starts it. The clk-to-q steps from 25 to 55 ps by 5 ps, two words
* a step and eight at 35 ps. B lags A by 62.5 ps, and A and B carry the even
* and odd bits of one PRBS7.
vda da_src 0 pwl(
+ 0 0 151.5p 0 168.5p {vdd} 901.5p {vdd} 918.5p 0 1026.5p 0
+ 1043.5p {vdd} 1651.5p {vdd} 1668.5p 0 1901.5p 0 1918.5p {vdd} 2401.5p {vdd}
+ 2418.5p 0 2531.5p 0 2548.5p {vdd} 2656.5p {vdd} 2673.5p 0 2781.5p 0
+ 2798.5p {vdd} 3156.5p {vdd} 3173.5p 0 3661.5p 0 3678.5p {vdd} 3911.5p {vdd}
+ 3928.5p 0 4036.5p 0 4053.5p {vdd} 4411.5p {vdd} 4428.5p 0 4536.5p 0
+ 4553.5p {vdd} 4661.5p {vdd} 4678.5p 0 4911.5p 0 4928.5p {vdd} 5161.5p {vdd}
+ 5178.5p 0 5536.5p 0 5553.5p {vdd} 5661.5p {vdd} 5678.5p 0 5786.5p 0
+ 5803.5p {vdd} 5911.5p {vdd} 5928.5p 0 6036.5p 0 6053.5p {vdd} 6286.5p {vdd}
+ 6303.5p 0 6911.5p 0 6928.5p {vdd} 7036.5p {vdd} 7053.5p 0 7161.5p 0
+ 7178.5p {vdd} 7666.5p {vdd} 7683.5p 0 8041.5p 0 8058.5p {vdd} 8416.5p {vdd}
+ 8433.5p 0 8546.5p 0 8563.5p {vdd} 8796.5p {vdd} 8813.5p 0 8921.5p 0
+ 8938.5p {vdd} 9171.5p {vdd} 9188.5p 0 9421.5p 0 9438.5p {vdd} 9551.5p {vdd}
+ 9568.5p 0 9801.5p 0 9818.5p {vdd} 9926.5p {vdd} 9943.5p 0 10051.5p 0
+ 10068.5p {vdd} 10176.5p {vdd} 10193.5p 0 10426.5p 0 10443.5p {vdd} 10556.5p {vdd}
+ 10573.5p 0 11056.5p 0 11073.5p {vdd} 11181.5p {vdd} 11198.5p 0 11431.5p 0
+ 11448.5p {vdd} 11806.5p {vdd} 11823.5p 0
+ )
vdb db_src 0 pwl(
+ 0 {vdd} 464p {vdd} 481p 0 589p 0 606p {vdd} 839p {vdd}
+ 856p 0 964p 0 981p {vdd} 1214p {vdd} 1231p 0 1464p 0
+ 1481p {vdd} 1589p {vdd} 1606p 0 1839p 0 1856p {vdd} 1964p {vdd}
+ 1981p 0 2089p 0 2106p {vdd} 2214p {vdd} 2231p 0 2469p 0
+ 2486p {vdd} 2594p {vdd} 2611p 0 3094p 0 3111p {vdd} 3219p {vdd}
+ 3236p 0 3474p 0 3491p {vdd} 3849p {vdd} 3866p 0 4099p 0
+ 4116p {vdd} 4224p {vdd} 4241p 0 4349p 0 4366p {vdd} 4599p {vdd}
+ 4616p 0 4724p 0 4741p {vdd} 4849p {vdd} 4866p 0 5224p 0
+ 5241p {vdd} 5349p {vdd} 5366p 0 5724p 0 5741p {vdd} 5974p {vdd}
+ 5991p 0 6224p 0 6241p {vdd} 6474p {vdd} 6491p 0 6599p 0
+ 6616p {vdd} 6724p {vdd} 6741p 0 6849p 0 6866p {vdd} 6974p {vdd}
+ 6991p 0 7099p 0 7116p {vdd} 7224p {vdd} 7241p 0 8104p 0
+ 8121p {vdd} 8859p {vdd} 8876p 0 8984p 0 9001p {vdd} 9614p {vdd}
+ 9631p 0 9864p 0 9881p {vdd} 10364p {vdd} 10381p 0 10494p 0
+ 10511p {vdd} 10619p {vdd} 10636p 0 10744p 0 10761p {vdd} 11119p {vdd}
+ 11136p 0 11619p 0 11636p {vdd} 11869p {vdd} 11886p 0
+ )
xina 0 vdd_bench da_src da_drv INVx2_ASAP7_75t_R
xinb 0 vdd_bench db_src db INVx2_ASAP7_75t_R
cda da_drv 0 {1f*cap_scale}
cdb db 0 {1f*cap_scale}
vida da_drv da 0

* DEMUXES
xdma da ck4g_a ck2g_a qa3 qa2 qa1 qa0 vdd_dm 0 rx_demux
xdmb db ck4g ck2g qb3 qb2 qb1 qb0 vdd_dm 0 rx_demux

* CAPTURE FLOPS AND WIRES
cqa0 qa0 0 {1f*cap_scale}
cqa1 qa1 0 {1f*cap_scale}
cqa2 qa2 0 {1f*cap_scale}
cqa3 qa3 0 {1f*cap_scale}
cqb0 qb0 0 {1f*cap_scale}
cqb1 qb1 0 {1f*cap_scale}
cqb2 qb2 0 {1f*cap_scale}
cqb3 qb3 0 {1f*cap_scale}
xfa0 0 vdd_bench ck2g qa0 fa0 DFFHQNx1_ASAP7_75t_R
xfa1 0 vdd_bench ck2g qa1 fa1 DFFHQNx1_ASAP7_75t_R
xfa2 0 vdd_bench ck2g qa2 fa2 DFFHQNx1_ASAP7_75t_R
xfa3 0 vdd_bench ck2g qa3 fa3 DFFHQNx1_ASAP7_75t_R
xfb0 0 vdd_bench ck2g qb0 fb0 DFFHQNx1_ASAP7_75t_R
xfb1 0 vdd_bench ck2g qb1 fb1 DFFHQNx1_ASAP7_75t_R
xfb2 0 vdd_bench ck2g qb2 fb2 DFFHQNx1_ASAP7_75t_R
xfb3 0 vdd_bench ck2g qb3 fb3 DFFHQNx1_ASAP7_75t_R

* Start from zero with reset asserted. The operating point of eight kit flops
* fails to converge, and nothing is read before reset is released.
.tran 1p 11.8n uic
.csparam supply={vdd}

.control
save v(ckd) v(rst) v(ck4g) v(ck2g) v(da) v(db) i(vdm) i(vdiv) i(vida) i(vick4) i(vick2)
save v(qa0) v(qa1) v(qa2) v(qa3) v(qb0) v(qb1) v(qb2) v(qb3)
save v(fa0) v(fa1) v(fa2) v(fa3) v(fb0) v(fb1) v(fb2) v(fb3)
save v(xdma.c4b) v(xdma.c2b) v(xdma.p1) v(xdma.r1) v(xdma.r2) v(xdma.late) v(xdma.lateb) v(xdma.early) v(xdma.earlyb) v(xdma.l1) v(xdma.e1)
save v(xdmb.c4b) v(xdmb.c2b) v(xdmb.p1) v(xdmb.r1) v(xdmb.r2) v(xdmb.late) v(xdmb.lateb) v(xdmb.early) v(xdmb.earlyb) v(xdmb.l1) v(xdmb.e1)
run
let half = supply/2
let npts = length(time)

* EXPECTED FLOP OUTPUTS (QN), ONE ENTRY PER WORD
compose word_step values 0 0 1 1 2 2 2 2 2 2 2 2 3 3 4 4 5 5 6 6
compose want_a0 values 1 1 1 1 0 1 1 1 1 1 0 0 1 1 1 1 0 1 0 1
compose want_a1 values 0 1 0 0 1 1 0 0 0 1 0 1 0 1 1 0 0 0 0 0
compose want_a2 values 0 1 1 0 1 1 0 0 1 0 0 1 0 1 0 0 1 0 0 0
compose want_a3 values 1 0 1 0 0 0 1 0 0 0 1 1 0 0 1 1 0 1 0 1
compose want_b0 values 1 0 1 0 1 0 1 0 0 0 0 0 0 0 1 1 1 1 1 1
compose want_b1 values 0 1 0 1 1 1 0 0 0 0 1 1 0 1 1 1 0 1 0 0
compose want_b2 values 0 0 0 0 1 0 1 1 1 1 0 0 0 1 1 1 0 1 1 0
compose want_b3 values 1 0 0 0 0 1 0 0 1 1 1 0 0 1 0 1 1 0 1 0
let words = length(want_a0)
let first_capture = 16
let steps = vector(7)

* BIT ERRORS PER CLK-TO-Q STEP
* Words are read 200 ps after the ck2g rising edges on ckd falling edges
* 16, 20, 24 and so on (edge 4 is the first after reset).
let errs = steps*0
let j = 0
while j < words
  let tcap = (125*(first_capture + 4*j) + 262.5)*1e-12
  let at = floor(npts*mean(time le tcap) + 0.5) - 1
  let step = word_step[j]
  foreach side a b
    foreach bitno 0 1 2 3
      let got = v(f{$side}{$bitno})[at] gt half
      let wanted = want_{$side}{$bitno}[j]
      let errs = errs + (got ne wanted)*(steps eq step)
    end
  end
  let j = j + 1
end
let errors = mean(errs)*7
let bits = words*8
echo "errors = $&errors"
echo "bits = $&bits"
let k = 0
foreach delay 25 30 35 40 45 50 55
  let e = errs[k]
  echo "errors_{$delay}ps = $&e"
  let k = k + 1
end

* WORKING WINDOW AROUND 35 PS
let low = 0
let high = 0
if errs[2] eq 0
  let low = 35
  let high = 35
  let k = 1
  while k ge 0
    if errs[k] gt 0
      break
    end
    let low = 25 + 5*k
    let k = k - 1
  end
  let k = 3
  while k le 6
    if errs[k] gt 0
      break
    end
    let high = 25 + 5*k
    let k = k + 1
  end
end
echo "window_min_ps = $&low"
echo "window_max_ps = $&high"

* MARGINS AT 35 PS
* Edges of every latch input are measured against its closing clock. A latch
* is shut by the first of its two clock phases and fully open again only
* after the second, so setup is taken to the earlier and hold to the later.
let t_from = 125e-12*(first_capture + 4*4 - 4)
let t_to = 125e-12*(first_capture + 4*11 - 2)
let worst_setup = 1e6
let worst_hold = 1e6
let worst_flop_setup = 1e6
let worst_flop_hold = 1e6
foreach side a b
  meas tran ck4_up when v(ck4g)=$&half rise=1 td=$&t_from
  meas tran ck4_dn when v(ck4g)=$&half fall=1 td=$&t_from
  meas tran ck2_up when v(ck2g)=$&half rise=1 td=$&t_from
  meas tran ck2_dn when v(ck2g)=$&half fall=1 td=$&t_from
  meas tran c4b_up when v(xdm{$side}.c4b)=$&half rise=1 td=$&t_from
  meas tran c4b_dn when v(xdm{$side}.c4b)=$&half fall=1 td=$&t_from
  meas tran c2b_up when v(xdm{$side}.c2b)=$&half rise=1 td=$&t_from
  meas tran c2b_dn when v(xdm{$side}.c2b)=$&half fall=1 td=$&t_from
  set names = ( p1 p2 r1 r2 r3 l1 l2 l3 e1 e2 e3 flop0 flop1 flop2 flop3 )
  set inputs = ( d{$side} xdm{$side}.p1 d{$side} xdm{$side}.r1 xdm{$side}.r2 xdm{$side}.lateb xdm{$side}.l1 xdm{$side}.late xdm{$side}.earlyb xdm{$side}.e1 xdm{$side}.early q{$side}0 q{$side}1 q{$side}2 q{$side}3 )
  set firsts = ( ck4_dn ck4_up ck4_up ck4_dn ck4_up ck2_dn ck2_up ck2_up ck2_dn ck2_up ck2_up ck2_up ck2_up ck2_up ck2_up )
  set seconds = ( c4b_up c4b_dn c4b_dn c4b_up c4b_dn c2b_up c2b_dn c2b_dn c2b_up c2b_dn c2b_dn ck2_up ck2_up ck2_up ck2_up )
  let i = 1
  foreach name $names
    set node = $inputs[$&i]
    set first = $firsts[$&i]
    set second = $seconds[$&i]
    let period = 500e-12
    if i le 5
      let period = 250e-12
    end
    let early = $first
    let late = $second
    let late = late + period*floor((early - late)/period + 0.5)
    let x = v($node) - half
    let below = x[0,npts-2]
    let above = x[1,npts-1]
    let t0 = time[0,npts-2]
    let t1 = time[1,npts-1]
    let crossing = ((below*above) le 0) and (below ne above) and (t0 ge t_from) and (t0 le t_to)
    let tx = t0 + (t1 - t0)*below/(below - above + (below eq above))
    let to_close = early - tx
    let from_close = tx - late
    let setup = vecmin(to_close - period*floor(to_close/period) + (1 - crossing))*1e12
    let hold = vecmin(from_close - period*floor(from_close/period) + (1 - crossing))*1e12
    echo "setup_{$side}_{$name}_ps = $&setup"
    echo "hold_{$side}_{$name}_ps = $&hold"
    if i le 11
      let worst_setup = (setup lt worst_setup)*setup + (setup ge worst_setup)*worst_setup
      let worst_hold = (hold lt worst_hold)*hold + (hold ge worst_hold)*worst_hold
    else
      let worst_flop_setup = (setup lt worst_flop_setup)*setup + (setup ge worst_flop_setup)*worst_flop_setup
      let worst_flop_hold = (hold lt worst_flop_hold)*hold + (hold ge worst_flop_hold)*worst_flop_hold
    end
    let i = i + 1
  end
end
echo "worst_latch_setup_ps = $&worst_setup"
echo "worst_latch_hold_ps = $&worst_hold"
echo "worst_flop_setup_ps = $&worst_flop_setup"
echo "worst_flop_hold_ps = $&worst_flop_hold"

* CLK-TO-Q AS SEEN AT THE DEMUX PIN
meas tran d_edge when v(da)=$&half cross=1 td=$&t_from
let before = d_edge - 125e-12
meas tran ck_edge when v(ckd)=$&half rise=1 td=$&before
let clk_to_q = (d_edge - ck_edge)*1e12 - 10
echo "nominal_clk_to_q_ps = $&clk_to_q"

* INPUT CHARGE ON ONE RISING EDGE
meas tran d_up when v(da)=$&half rise=1 td=$&t_from
let q_from = d_up - 20e-12
let q_to = d_up + 30e-12
meas tran q_d integ i(vida) from=$&q_from to=$&q_to
let q_from = ck4_up - 20e-12
let q_to = ck4_up + 30e-12
meas tran q_ck4 integ i(vick4) from=$&q_from to=$&q_to
let q_from = ck2_up - 20e-12
let q_to = ck2_up + 30e-12
meas tran q_ck2 integ i(vick2) from=$&q_from to=$&q_to
let d_cin_ff = q_d/supply*1e15
let ck4g_cin_ff = q_ck4/supply*1e15
let ck2g_cin_ff = q_ck2/supply*1e15
echo "d_cin_ff = $&d_cin_ff"
echo "ck4g_cin_ff = $&ck4g_cin_ff"
echo "ck2g_cin_ff = $&ck2g_cin_ff"

* POWER OVER WHOLE WORDS
meas tran i_demux avg i(vdm) from=2n to=11.5n
meas tran i_div avg i(vdiv) from=2n to=11.5n
let demux_power_uw = -i_demux*supply*1e6
let div_power_uw = -i_div*supply*1e6
echo "demux_power_uw = $&demux_power_uw"
echo "div_power_uw = $&div_power_uw"

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
