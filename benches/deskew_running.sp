clk_deskew delay against code on a running clock
* Written by benches/gen/deskew_deck.py from benches/gen/deskew.sp.in; edit those.
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.option klu

* CODE STEPS
* The clock runs without a break while the code counts up from 0 to 63. Each code is held
* until the line has settled after the change (400 ps at ss_hot where bit 5 turns on) and two
* edges have crossed the whole line, 4 to 8 periods, so every code is timed on a line whose
* switched loads have settled.
.param period=125p

* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CODE
vd5 dsk5 0 pwl(
+ 0 0  21240.0p 0  21260.0p {vdd}
+ )
vd4 dsk4 0 pwl(
+ 0 0  10615.0p 0  10635.0p {vdd}  21240.0p {vdd}  21260.0p 0  33490.0p 0
+ 33510.0p {vdd}
+ )
vd3 dsk3 0 pwl(
+ 0 0  5490.0p 0  5510.0p {vdd}  10615.0p {vdd}  10635.0p 0  15990.0p 0
+ 16010.0p {vdd}  21240.0p {vdd}  21260.0p 0  27365.0p 0  27385.0p {vdd}  33490.0p {vdd}
+ 33510.0p 0  39865.0p 0  39885.0p {vdd}
+ )
vd2 dsk2 0 pwl(
+ 0 0  2990.0p 0  3010.0p {vdd}  5490.0p {vdd}  5510.0p 0  8115.0p 0
+ 8135.0p {vdd}  10615.0p {vdd}  10635.0p 0  13365.0p 0  13385.0p {vdd}  15990.0p {vdd}
+ 16010.0p 0  18615.0p 0  18635.0p {vdd}  21240.0p {vdd}  21260.0p 0  24365.0p 0
+ 24385.0p {vdd}  27365.0p {vdd}  27385.0p 0  30490.0p 0  30510.0p {vdd}  33490.0p {vdd}
+ 33510.0p 0  36740.0p 0  36760.0p {vdd}  39865.0p {vdd}  39885.0p 0  42990.0p 0
+ 43010.0p {vdd}
+ )
vd1 dsk1 0 pwl(
+ 0 0  1740.0p 0  1760.0p {vdd}  2990.0p {vdd}  3010.0p 0  4240.0p 0
+ 4260.0p {vdd}  5490.0p {vdd}  5510.0p 0  6865.0p 0  6885.0p {vdd}  8115.0p {vdd}
+ 8135.0p 0  9365.0p 0  9385.0p {vdd}  10615.0p {vdd}  10635.0p 0  12115.0p 0
+ 12135.0p {vdd}  13365.0p {vdd}  13385.0p 0  14740.0p 0  14760.0p {vdd}  15990.0p {vdd}
+ 16010.0p 0  17365.0p 0  17385.0p {vdd}  18615.0p {vdd}  18635.0p 0  19990.0p 0
+ 20010.0p {vdd}  21240.0p {vdd}  21260.0p 0  22865.0p 0  22885.0p {vdd}  24365.0p {vdd}
+ 24385.0p 0  25865.0p 0  25885.0p {vdd}  27365.0p {vdd}  27385.0p 0  28990.0p 0
+ 29010.0p {vdd}  30490.0p {vdd}  30510.0p 0  31990.0p 0  32010.0p {vdd}  33490.0p {vdd}
+ 33510.0p 0  35240.0p 0  35260.0p {vdd}  36740.0p {vdd}  36760.0p 0  38365.0p 0
+ 38385.0p {vdd}  39865.0p {vdd}  39885.0p 0  41490.0p 0  41510.0p {vdd}  42990.0p {vdd}
+ 43010.0p 0  44615.0p 0  44635.0p {vdd}
+ )
vd0 dsk0 0 pwl(
+ 0 0  1240.0p 0  1260.0p {vdd}  1740.0p {vdd}  1760.0p 0  2365.0p 0
+ 2385.0p {vdd}  2990.0p {vdd}  3010.0p 0  3615.0p 0  3635.0p {vdd}  4240.0p {vdd}
+ 4260.0p 0  4865.0p 0  4885.0p {vdd}  5490.0p {vdd}  5510.0p 0  6240.0p 0
+ 6260.0p {vdd}  6865.0p {vdd}  6885.0p 0  7490.0p 0  7510.0p {vdd}  8115.0p {vdd}
+ 8135.0p 0  8740.0p 0  8760.0p {vdd}  9365.0p {vdd}  9385.0p 0  9990.0p 0
+ 10010.0p {vdd}  10615.0p {vdd}  10635.0p 0  11490.0p 0  11510.0p {vdd}  12115.0p {vdd}
+ 12135.0p 0  12740.0p 0  12760.0p {vdd}  13365.0p {vdd}  13385.0p 0  14115.0p 0
+ 14135.0p {vdd}  14740.0p {vdd}  14760.0p 0  15365.0p 0  15385.0p {vdd}  15990.0p {vdd}
+ 16010.0p 0  16740.0p 0  16760.0p {vdd}  17365.0p {vdd}  17385.0p 0  17990.0p 0
+ 18010.0p {vdd}  18615.0p {vdd}  18635.0p 0  19365.0p 0  19385.0p {vdd}  19990.0p {vdd}
+ 20010.0p 0  20615.0p 0  20635.0p {vdd}  21240.0p {vdd}  21260.0p 0  22240.0p 0
+ 22260.0p {vdd}  22865.0p {vdd}  22885.0p 0  23615.0p 0  23635.0p {vdd}  24365.0p {vdd}
+ 24385.0p 0  25115.0p 0  25135.0p {vdd}  25865.0p {vdd}  25885.0p 0  26615.0p 0
+ 26635.0p {vdd}  27365.0p {vdd}  27385.0p 0  28240.0p 0  28260.0p {vdd}  28990.0p {vdd}
+ 29010.0p 0  29740.0p 0  29760.0p {vdd}  30490.0p {vdd}  30510.0p 0  31240.0p 0
+ 31260.0p {vdd}  31990.0p {vdd}  32010.0p 0  32740.0p 0  32760.0p {vdd}  33490.0p {vdd}
+ 33510.0p 0  34490.0p 0  34510.0p {vdd}  35240.0p {vdd}  35260.0p 0  35990.0p 0
+ 36010.0p {vdd}  36740.0p {vdd}  36760.0p 0  37615.0p 0  37635.0p {vdd}  38365.0p {vdd}
+ 38385.0p 0  39115.0p 0  39135.0p {vdd}  39865.0p {vdd}  39885.0p 0  40740.0p 0
+ 40760.0p {vdd}  41490.0p {vdd}  41510.0p 0  42240.0p 0  42260.0p {vdd}  42990.0p {vdd}
+ 43010.0p 0  43865.0p 0  43885.0p {vdd}  44615.0p {vdd}  44635.0p 0  45365.0p 0
+ 45385.0p {vdd}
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
tran 1p 46125.0p
let half = v(vdd)[0]/2
let period = 125e-12
* Code k is held until ends[k]
compose ends values 1.2500e-09 1.7500e-09 2.3750e-09 3.0000e-09 3.6250e-09 4.2500e-09 4.8750e-09 5.5000e-09
+ 6.2500e-09 6.8750e-09 7.5000e-09 8.1250e-09 8.7500e-09 9.3750e-09 1.0000e-08 1.0625e-08
+ 1.1500e-08 1.2125e-08 1.2750e-08 1.3375e-08 1.4125e-08 1.4750e-08 1.5375e-08 1.6000e-08
+ 1.6750e-08 1.7375e-08 1.8000e-08 1.8625e-08 1.9375e-08 2.0000e-08 2.0625e-08 2.1250e-08
+ 2.2250e-08 2.2875e-08 2.3625e-08 2.4375e-08 2.5125e-08 2.5875e-08 2.6625e-08 2.7375e-08
+ 2.8250e-08 2.9000e-08 2.9750e-08 3.0500e-08 3.1250e-08 3.2000e-08 3.2750e-08 3.3500e-08
+ 3.4500e-08 3.5250e-08 3.6000e-08 3.6750e-08 3.7625e-08 3.8375e-08 3.9125e-08 3.9875e-08
+ 4.0750e-08 4.1500e-08 4.2250e-08 4.3000e-08 4.3875e-08 4.4625e-08 4.5375e-08 4.6125e-08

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
