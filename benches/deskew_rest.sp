clk_deskew delay against code, two clock periods from rest
* The rows judge the running-clock sweep (benches/deskew.sp); this sweep from rest times
* rising edges only and is kept to compare with it (make deskew_rest).
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.option klu
.param code=0
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CODE
vd5 dsk5 0 {vdd*b5}
vd4 dsk4 0 {vdd*b4}
vd3 dsk3 0 {vdd*b3}
vd2 dsk2 0 {vdd*b2}
vd1 dsk1 0 {vdd*b1}
vd0 dsk0 0 {vdd*b0}

* 8 GHZ BURST
* Two clock periods from rest are enough to reach the steady edge, and the short run
* keeps 64 codes affordable.
vsrc src 0 pwl(0 0 20p 0 38p {vdd} 82.5p {vdd} 100.5p 0 145p 0 163p {vdd} 207.5p {vdd} 225.5p 0)
xin1 0 vdd_bench src s1 INVx2_ASAP7_75t_R
xin2 0 vdd_bench s1 ckin INVx4_ASAP7_75t_R
xin3 0 vdd_bench ckin ck INVx11_ASAP7_75t_R
cck ck 0 {3f*cap_scale}

* DEVICE AND LOADS
xdut ck dsk5 dsk4 dsk3 dsk2 dsk1 dsk0 ckd vdd 0 clk_deskew
cckd ckd 0 {3f*cap_scale}
cdiv ckd 0 {2f*cap_scale}
xbuf ckd clk clkb vdd 0 clk_buf
cclk clk 0 {7f*cap_scale}
cclkb clkb 0 {7f*cap_scale}

.control
* OPERATING POINT FROM ZERO
* Where gmin and source stepping both fail (code 51 at ff, 105 C, 0.665 V), ngspice finds the
* operating point by a transient from zero. Its default 100 ns step fails in this kit, so the
* step is 1 ps and the supplies ramp over 100 ps. The line settles slowest at code 63, where
* 3 ns from zero reads the rising delay 0.04 ps above the stepped operating point at tt (0.06 ps
* after 1 ns) and 2 ns reads it 0.02 ps above at ss_cold.
optran 1 1 1 1p 3n 100p

let rises = vector(64)
let falls = vector(64)
let index = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $c
  reset
  tran 1p 0.75n
  let half = v(vdd)[0]/2
  meas tran tin when v(ck)=$&half rise=last
  meas tran tout when v(ckd)=$&half rise=last
  meas tran fin when v(ck)=$&half fall=last
  meas tran fout when v(ckd)=$&half fall=last
  let rise_ps = (tout - tin)*1e12
  let fall_ps = (fout - fin)*1e12
  echo "code $c rise $&rise_ps fall $&fall_ps"

  * KEEP AND FREE THE RUN
  set run = $curplot
  setplot const
  let rises[index] = {$run}.rise_ps
  let falls[index] = {$run}.fall_ps
  let index = index + 1
  destroy {$run}
end

* FIGURES
let steps = rises[1,63] - rises[0,62]
let range_ps = rises[63] - rises[0]
let range_fall_ps = falls[63] - falls[0]
let max_step_ps = maximum(steps)
let min_step_ps = minimum(steps)
let delay_code0_ps = rises[0]
let delay_code63_ps = rises[63]
let width_shift_ps = (falls[63] - rises[63]) - (falls[0] - rises[0])
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code63_ps = $&delay_code63_ps"
echo "range_ps = $&range_ps"
echo "range_fall_ps = $&range_fall_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_ps = $&min_step_ps"
echo "width_shift_ps = $&width_shift_ps"

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
