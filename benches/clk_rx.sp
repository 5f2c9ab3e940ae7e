clk_rx forwarded clock receiver through the clock channel
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.include $ROOT/benches/channel.sp
.option klu
.param code=0
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* SUPPLIES
* Each block has its own source so that its power is read alone.
vrx vdd_rx 0 {vdd}
vdsk vdd_dsk 0 {vdd}
vbuf vdd_buf 0 {vdd}
vpads vdd_pad 0 {vdd}

* FAR END
* The run starts from zero (uic) because an operating point with the self-biased receiver
* and the whole clock chain at their trip points does not converge. The coupling capacitor
* settles within 2.5 ns, and every figure is taken after 3 ns.
vfar launch 0 pwl(0 {vdd/2} 20p {vdd/2} 29p {vdd} 73.5p {vdd} 91.5p 0 136p 0 154p {vdd} r=29p)
rfar launch far {50} $ far-end source impedance
xpadfar far vdd_pad 0 pad
xtrace far pad_clk trace3mm
xpadnear pad_clk vdd_pad 0 pad

* DEVICE AND NEXT STAGES
vd5 dsk5 0 {vdd*b5}
vd4 dsk4 0 {vdd*b4}
vd3 dsk3 0 {vdd*b3}
vd2 dsk2 0 {vdd*b2}
vd1 dsk1 0 {vdd*b1}
vd0 dsk0 0 {vdd*b0}
xdut pad_clk ck vdd_rx 0 clk_rx
cck ck 0 {3f*cap_scale}
xdeskew ck dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 ckd vdd_dsk 0 clk_deskew
cckd ckd 0 {3f*cap_scale}
cdiv ckd 0 {2f*cap_scale}
xbuf ckd clk clkb vdd_buf 0 clk_buf
cclk clk 0 {7f*cap_scale}
cclkb clkb 0 {7f*cap_scale}

.control
foreach c 0 63
  alterparam code = $c
  reset
  tran 1p 3.6n uic
  let half = v(vdd_rx)[0]/2
  let low = v(vdd_rx)[0]*0.2
  let high = v(vdd_rx)[0]*0.8

  * DUTY CYCLE AND EDGES
  meas tran rise1 when v(ck)=$&half rise=1 td=3n
  meas tran fall1 when v(ck)=$&half fall=1 td=$&rise1
  meas tran rise2 when v(ck)=$&half rise=2 td=3n
  meas tran r20 when v(ck)=$&low rise=1 td=3n
  meas tran r80 when v(ck)=$&high rise=1 td=3n
  meas tran f80 when v(ck)=$&high fall=1 td=3n
  meas tran f20 when v(ck)=$&low fall=1 td=3n
  meas tran clkrise when v(clk)=$&half rise=1 td=3n
  meas tran clkfall when v(clk)=$&half fall=1 td=$&clkrise
  meas tran clkrise2 when v(clk)=$&half rise=2 td=3n
  let duty_cycle_pct = 100*(fall1 - rise1)/(rise2 - rise1)
  let clk_duty_pct = 100*(clkfall - clkrise)/(clkrise2 - clkrise)
  let rise_ps = (r80 - r20)*1e12
  let fall_ps = (f20 - f80)*1e12

  * DELAY
  meas tran padrise when v(pad_clk)=$&half rise=1 td=3n
  meas tran ckrise when v(ck)=$&half rise=1 td=$&padrise
  meas tran padmax max v(pad_clk) from=3n to=3.4n
  meas tran padmin min v(pad_clk) from=3n to=3.4n
  let delay_ps = (ckrise - padrise)*1e12
  let pad_swing_mv = (padmax - padmin)*1e3
  meas tran bias_early avg v(xdut.rin) from=2.5n to=3n
  meas tran bias_late avg v(xdut.rin) from=3.1n to=3.6n
  let bias_drift_mv = (bias_late - bias_early)*1e3

  * POWER OVER FOUR PERIODS
  meas tran irx avg i(vrx) from=3.1n to=3.6n
  meas tran idsk avg i(vdsk) from=3.1n to=3.6n
  meas tran ibuf avg i(vbuf) from=3.1n to=3.6n
  let power_rx_uw = -irx*v(vdd_rx)[0]*1e6
  let power_deskew_uw = -idsk*v(vdd_rx)[0]*1e6
  let power_buf_uw = -ibuf*v(vdd_rx)[0]*1e6

  if $c = 0
    echo "duty_cycle_pct = $&duty_cycle_pct"
    echo "rise_ps = $&rise_ps"
    echo "fall_ps = $&fall_ps"
    echo "delay_ps = $&delay_ps"
    echo "pad_swing_mv = $&pad_swing_mv"
    echo "bias_drift_mv = $&bias_drift_mv"
    echo "power_uw = $&power_rx_uw"
    echo "clk_duty_code0_pct = $&clk_duty_pct"
    echo "power_deskew_code0_uw = $&power_deskew_uw"
    echo "power_buf_uw = $&power_buf_uw"
  else
    echo "clk_duty_code63_pct = $&clk_duty_pct"
    echo "power_deskew_code63_uw = $&power_deskew_uw"
  end
  destroy all
end

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
