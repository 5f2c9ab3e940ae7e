clk_deskew delay against code on a running clock
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.option klu

* CODE STEPS
* The clock runs without a break while the code counts up from 0 to 63, one code every
* hold periods. Six periods let an edge launched after the change cross the whole line at
* ss_hot (about 400 ps at code 63) with two periods to spare, so every code is timed on a
* line whose switched loads have settled.
.param period=125p hold=6 first=500p edge=20p
.param dwell={hold*period}

* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CODE
* Bit k of the count is a square wave of period 2^(k+1) dwells.
vd0 dsk0 0 pulse(0 {vdd} {first+dwell-edge/2} {edge} {edge} {dwell-edge} {2*dwell})
vd1 dsk1 0 pulse(0 {vdd} {first+2*dwell-edge/2} {edge} {edge} {2*dwell-edge} {4*dwell})
vd2 dsk2 0 pulse(0 {vdd} {first+4*dwell-edge/2} {edge} {edge} {4*dwell-edge} {8*dwell})
vd3 dsk3 0 pulse(0 {vdd} {first+8*dwell-edge/2} {edge} {edge} {8*dwell-edge} {16*dwell})
vd4 dsk4 0 pulse(0 {vdd} {first+16*dwell-edge/2} {edge} {edge} {16*dwell-edge} {32*dwell})
vd5 dsk5 0 pulse(0 {vdd} {first+32*dwell-edge/2} {edge} {edge} {32*dwell-edge} {64*dwell})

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
tran 1p 48.5n
let half = v(vdd)[0]/2
let period = 125e-12
let dwell = 6*period
let first = 500e-12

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
  let stop = first + (index + 1)*dwell - 20e-12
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
