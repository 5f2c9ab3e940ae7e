clk_deskew delay against code on a running clock
* Written by benches/gen/deskew_deck.py from benches/gen/deskew.sp.in; edit those.
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.option klu

* CODE STEPS
* The clock runs without a break while the code counts up from 0 to 63. Each code is held
* for six periods, and longer where bit 3, 4 or 5 turns on, because the code buffers slew the
* switch gates of all 32 stages and the line takes over a nanosecond to settle after code 32.
* Every code is then timed on a line whose switched loads have settled.
.param period=125p

* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CODE
vd5 dsk5 0 pwl(
+ 0 0  25990.0p 0  26010.0p {vdd}
+ )
vd4 dsk4 0 pwl(
+ 0 0  12740.0p 0  12760.0p {vdd}  25990.0p {vdd}  26010.0p 0  41240.0p 0
+ 41260.0p {vdd}
+ )
vd3 dsk3 0 pwl(
+ 0 0  6490.0p 0  6510.0p {vdd}  12740.0p {vdd}  12760.0p 0  19740.0p 0
+ 19760.0p {vdd}  25990.0p {vdd}  26010.0p 0  34990.0p 0  35010.0p {vdd}  41240.0p {vdd}
+ 41260.0p 0  48240.0p 0  48260.0p {vdd}
+ )
vd2 dsk2 0 pwl(
+ 0 0  3490.0p 0  3510.0p {vdd}  6490.0p {vdd}  6510.0p 0  9740.0p 0
+ 9760.0p {vdd}  12740.0p {vdd}  12760.0p 0  16740.0p 0  16760.0p {vdd}  19740.0p {vdd}
+ 19760.0p 0  22990.0p 0  23010.0p {vdd}  25990.0p {vdd}  26010.0p 0  31990.0p 0
+ 32010.0p {vdd}  34990.0p {vdd}  35010.0p 0  38240.0p 0  38260.0p {vdd}  41240.0p {vdd}
+ 41260.0p 0  45240.0p 0  45260.0p {vdd}  48240.0p {vdd}  48260.0p 0  51490.0p 0
+ 51510.0p {vdd}
+ )
vd1 dsk1 0 pwl(
+ 0 0  1990.0p 0  2010.0p {vdd}  3490.0p {vdd}  3510.0p 0  4990.0p 0
+ 5010.0p {vdd}  6490.0p {vdd}  6510.0p 0  8240.0p 0  8260.0p {vdd}  9740.0p {vdd}
+ 9760.0p 0  11240.0p 0  11260.0p {vdd}  12740.0p {vdd}  12760.0p 0  15240.0p 0
+ 15260.0p {vdd}  16740.0p {vdd}  16760.0p 0  18240.0p 0  18260.0p {vdd}  19740.0p {vdd}
+ 19760.0p 0  21490.0p 0  21510.0p {vdd}  22990.0p {vdd}  23010.0p 0  24490.0p 0
+ 24510.0p {vdd}  25990.0p {vdd}  26010.0p 0  30490.0p 0  30510.0p {vdd}  31990.0p {vdd}
+ 32010.0p 0  33490.0p 0  33510.0p {vdd}  34990.0p {vdd}  35010.0p 0  36740.0p 0
+ 36760.0p {vdd}  38240.0p {vdd}  38260.0p 0  39740.0p 0  39760.0p {vdd}  41240.0p {vdd}
+ 41260.0p 0  43740.0p 0  43760.0p {vdd}  45240.0p {vdd}  45260.0p 0  46740.0p 0
+ 46760.0p {vdd}  48240.0p {vdd}  48260.0p 0  49990.0p 0  50010.0p {vdd}  51490.0p {vdd}
+ 51510.0p 0  52990.0p 0  53010.0p {vdd}
+ )
vd0 dsk0 0 pwl(
+ 0 0  1240.0p 0  1260.0p {vdd}  1990.0p {vdd}  2010.0p 0  2740.0p 0
+ 2760.0p {vdd}  3490.0p {vdd}  3510.0p 0  4240.0p 0  4260.0p {vdd}  4990.0p {vdd}
+ 5010.0p 0  5740.0p 0  5760.0p {vdd}  6490.0p {vdd}  6510.0p 0  7490.0p 0
+ 7510.0p {vdd}  8240.0p {vdd}  8260.0p 0  8990.0p 0  9010.0p {vdd}  9740.0p {vdd}
+ 9760.0p 0  10490.0p 0  10510.0p {vdd}  11240.0p {vdd}  11260.0p 0  11990.0p 0
+ 12010.0p {vdd}  12740.0p {vdd}  12760.0p 0  14490.0p 0  14510.0p {vdd}  15240.0p {vdd}
+ 15260.0p 0  15990.0p 0  16010.0p {vdd}  16740.0p {vdd}  16760.0p 0  17490.0p 0
+ 17510.0p {vdd}  18240.0p {vdd}  18260.0p 0  18990.0p 0  19010.0p {vdd}  19740.0p {vdd}
+ 19760.0p 0  20740.0p 0  20760.0p {vdd}  21490.0p {vdd}  21510.0p 0  22240.0p 0
+ 22260.0p {vdd}  22990.0p {vdd}  23010.0p 0  23740.0p 0  23760.0p {vdd}  24490.0p {vdd}
+ 24510.0p 0  25240.0p 0  25260.0p {vdd}  25990.0p {vdd}  26010.0p 0  29740.0p 0
+ 29760.0p {vdd}  30490.0p {vdd}  30510.0p 0  31240.0p 0  31260.0p {vdd}  31990.0p {vdd}
+ 32010.0p 0  32740.0p 0  32760.0p {vdd}  33490.0p {vdd}  33510.0p 0  34240.0p 0
+ 34260.0p {vdd}  34990.0p {vdd}  35010.0p 0  35990.0p 0  36010.0p {vdd}  36740.0p {vdd}
+ 36760.0p 0  37490.0p 0  37510.0p {vdd}  38240.0p {vdd}  38260.0p 0  38990.0p 0
+ 39010.0p {vdd}  39740.0p {vdd}  39760.0p 0  40490.0p 0  40510.0p {vdd}  41240.0p {vdd}
+ 41260.0p 0  42990.0p 0  43010.0p {vdd}  43740.0p {vdd}  43760.0p 0  44490.0p 0
+ 44510.0p {vdd}  45240.0p {vdd}  45260.0p 0  45990.0p 0  46010.0p {vdd}  46740.0p {vdd}
+ 46760.0p 0  47490.0p 0  47510.0p {vdd}  48240.0p {vdd}  48260.0p 0  49240.0p 0
+ 49260.0p {vdd}  49990.0p {vdd}  50010.0p 0  50740.0p 0  50760.0p {vdd}  51490.0p {vdd}
+ 51510.0p 0  52240.0p 0  52260.0p {vdd}  52990.0p {vdd}  53010.0p 0  53740.0p 0
+ 53760.0p {vdd}
+ )

* 8 GHZ CLOCK
vsrc src 0 pulse(0 {vdd} 20p 18p 18p 44.5p {period})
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
set num_threads=1
save v(vdd) v(ck) v(ckd)
tran 1p 54500.0p
let half = v(vdd)[0]/2
let period = 125e-12
* Code k is held until ends[k]
compose ends values 1.2500e-09 2.0000e-09 2.7500e-09 3.5000e-09 4.2500e-09 5.0000e-09 5.7500e-09 6.5000e-09
+ 7.5000e-09 8.2500e-09 9.0000e-09 9.7500e-09 1.0500e-08 1.1250e-08 1.2000e-08 1.2750e-08
+ 1.4500e-08 1.5250e-08 1.6000e-08 1.6750e-08 1.7500e-08 1.8250e-08 1.9000e-08 1.9750e-08
+ 2.0750e-08 2.1500e-08 2.2250e-08 2.3000e-08 2.3750e-08 2.4500e-08 2.5250e-08 2.6000e-08
+ 2.9750e-08 3.0500e-08 3.1250e-08 3.2000e-08 3.2750e-08 3.3500e-08 3.4250e-08 3.5000e-08
+ 3.6000e-08 3.6750e-08 3.7500e-08 3.8250e-08 3.9000e-08 3.9750e-08 4.0500e-08 4.1250e-08
+ 4.3000e-08 4.3750e-08 4.4500e-08 4.5250e-08 4.6000e-08 4.6750e-08 4.7500e-08 4.8250e-08
+ 4.9250e-08 5.0000e-08 5.0750e-08 5.1500e-08 5.2250e-08 5.3000e-08 5.3750e-08 5.4500e-08

* FIRST EDGES FROM REST
* The first ckd edge follows the first ck edge, which fixes the whole number of periods in
* every delay below; after that only the delay modulo the period is measured.
meas tran ck_rise0 when v(ck)=$&half rise=1
meas tran ckd_rise0 when v(ckd)=$&half rise=1
meas tran ck_fall0 when v(ck)=$&half fall=1
meas tran ckd_fall0 when v(ckd)=$&half fall=1
let rest_rise = ckd_rise0 - ck_rise0
let rest_fall = ckd_fall0 - ck_fall0

* CLOCK PHASE
meas tran ck_rise when v(ck)=$&half rise=last
meas tran ck_fall when v(ck)=$&half fall=last

* LAST TWO EDGES OF EVERY CODE
* Each code's last edge is taken from a window of one and a half periods that ends 20 ps
* before the code bits start to move, and the edge before it from a window that ends half
* a period before the last; a window that starts or ends on an edge misses it.
let rises = vector(64)
let falls = vector(64)
let settle = 0
let turns_rise = 0
let turns_fall = 0
let previous_rise = 0
let previous_fall = 0
let index = 0
while index lt 64
  let stop = ends[index] - 20e-12
  let start = stop - 1.5*period
  meas tran late_rise when v(ckd)=$&half rise=last from=$&start to=$&stop
  meas tran late_fall when v(ckd)=$&half fall=last from=$&start to=$&stop
  let start = stop - 3*period
  let stop_rise = late_rise - period/2
  let stop_fall = late_fall - period/2
  meas tran early_rise when v(ckd)=$&half rise=last from=$&start to=$&stop_rise
  meas tran early_fall when v(ckd)=$&half fall=last from=$&start to=$&stop_fall
  let settle = max(settle, abs(late_rise - early_rise - period))
  let settle = max(settle, abs(late_fall - early_fall - period))
  let phase_rise = late_rise - ck_rise - period*floor((late_rise - ck_rise)/period)
  let phase_fall = late_fall - ck_fall - period*floor((late_fall - ck_fall)/period)

  * WHOLE PERIODS
  * Code 0 takes its count from the edges from rest, each later code from its neighbour,
  * since one step is far shorter than half a period.
  if index eq 0
    let turns_rise = floor((rest_rise - phase_rise)/period + 0.5)
    let turns_fall = floor((rest_fall - phase_fall)/period + 0.5)
  else
    let turns_rise = floor((previous_rise - phase_rise)/period + 0.5)
    let turns_fall = floor((previous_fall - phase_fall)/period + 0.5)
  end
  let previous_rise = phase_rise + turns_rise*period
  let previous_fall = phase_fall + turns_fall*period
  let rises[index] = 1e12*previous_rise
  let falls[index] = 1e12*previous_fall
  let index = index + 1
end

* FIGURES
* Slicer A times on the rising edge of ckd, slicer B and the divider on the falling edge,
* so each figure takes the worse of the two edges.
let rise_steps = rises[1,63] - rises[0,62]
let fall_steps = falls[1,63] - falls[0,62]
let range_rise_ps = rises[63] - rises[0]
let range_fall_ps = falls[63] - falls[0]
let range_ps = min(range_rise_ps, range_fall_ps)
let max_step_rise_ps = maximum(rise_steps)
let max_step_fall_ps = maximum(fall_steps)
let max_step_ps = max(max_step_rise_ps, max_step_fall_ps)
let min_step_rise_ps = minimum(rise_steps)
let min_step_fall_ps = minimum(fall_steps)
let min_step_ps = min(min_step_rise_ps, min_step_fall_ps)
let delay_code0_ps = rises[0]
let delay_code63_ps = rises[63]
let delay_rest_code0_ps = 1e12*rest_rise
let width_shift_ps = (falls[63] - rises[63]) - (falls[0] - rises[0])
let settle_ps = 1e12*settle
echo "delay_code0_ps = $&delay_code0_ps"
echo "delay_code63_ps = $&delay_code63_ps"
echo "delay_rest_code0_ps = $&delay_rest_code0_ps"
echo "range_rise_ps = $&range_rise_ps"
echo "range_fall_ps = $&range_fall_ps"
echo "range_ps = $&range_ps"
echo "max_step_rise_ps = $&max_step_rise_ps"
echo "max_step_fall_ps = $&max_step_fall_ps"
echo "max_step_ps = $&max_step_ps"
echo "min_step_rise_ps = $&min_step_rise_ps"
echo "min_step_fall_ps = $&min_step_fall_ps"
echo "min_step_ps = $&min_step_ps"
echo "width_shift_ps = $&width_shift_ps"
echo "settle_ps = $&settle_ps"
.endc
.end
