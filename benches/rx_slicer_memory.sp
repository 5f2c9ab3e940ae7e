rx_slicer decisions 20 mV either side of the threshold at ofs +63 and -63
.include $PDK_ROOT/asap7/netlist/asap7sc7p5t_28_R.sp
.param vcm=0.52
.param step=20m
.param u=125p

* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CLOCK
* As in the lane, a clk_buf drives one slicer from clk and the other from clkb. clk is low at
* time zero, so the slicer at ofs +63 decides first from the operating point's full precharge,
* and the one at ofs -63 half a period later.
vck clk_src 0 pulse(0 {vdd} {u/2} 17p 17p 45.5p {u})
xck1 0 vdd_bench clk_src ckd_b INVx2_ASAP7_75t_R
xck2 0 vdd_bench ckd_b ckd INVx4_ASAP7_75t_R
cckd ckd 0 {3f*cap_scale}
xbuf ckd clk clkb vdd 0 clk_buf
cclk clk 0 {3f*cap_scale}
cclkb clkb 0 {3f*cap_scale}

* INPUTS
* A DC pair sets each slicer's threshold, which the search below alters, and a PWL pair in
* series steps the input 20 mV above or below it in every period from the second on. Each
* step changes 35 ps into its slicer's precharge phase. The pattern holds each side for one
* to three periods, so both orders follow every history.
vpp inp_set 0 dc {vcm}
vnp inn_set 0 dc {vcm}
vpn inp_setn 0 dc {vcm}
vnn inn_setn 0 dc {vcm}
vsp inp_step inp_set pwl(0 0 {1*u+35p} 0 {1*u+45p} {step/2}
+ {2*u+35p} {step/2} {2*u+45p} {-step/2} {3*u+35p} {-step/2} {3*u+45p} {step/2}
+ {4*u+35p} {step/2} {4*u+45p} {-step/2} {6*u+35p} {-step/2} {6*u+45p} {step/2}
+ {8*u+35p} {step/2} {8*u+45p} {-step/2} {11*u+35p} {-step/2} {11*u+45p} {step/2})
vsn inn_step inn_set pwl(0 0 {1*u+35p} 0 {1*u+45p} {-step/2}
+ {2*u+35p} {-step/2} {2*u+45p} {step/2} {3*u+35p} {step/2} {3*u+45p} {-step/2}
+ {4*u+35p} {-step/2} {4*u+45p} {step/2} {6*u+35p} {step/2} {6*u+45p} {-step/2}
+ {8*u+35p} {-step/2} {8*u+45p} {step/2} {11*u+35p} {step/2} {11*u+45p} {-step/2})
vspn inp_stepn inp_setn pwl(0 0 {1*u+u/2+35p} 0 {1*u+u/2+45p} {step/2}
+ {2*u+u/2+35p} {step/2} {2*u+u/2+45p} {-step/2} {3*u+u/2+35p} {-step/2} {3*u+u/2+45p} {step/2}
+ {4*u+u/2+35p} {step/2} {4*u+u/2+45p} {-step/2} {6*u+u/2+35p} {-step/2} {6*u+u/2+45p} {step/2}
+ {8*u+u/2+35p} {step/2} {8*u+u/2+45p} {-step/2} {11*u+u/2+35p} {-step/2} {11*u+u/2+45p} {step/2})
vsnn inn_stepn inn_setn pwl(0 0 {1*u+u/2+35p} 0 {1*u+u/2+45p} {-step/2}
+ {2*u+u/2+35p} {-step/2} {2*u+u/2+45p} {step/2} {3*u+u/2+35p} {step/2} {3*u+u/2+45p} {-step/2}
+ {4*u+u/2+35p} {-step/2} {4*u+u/2+45p} {step/2} {6*u+u/2+35p} {step/2} {6*u+u/2+45p} {-step/2}
+ {8*u+u/2+35p} {-step/2} {8*u+u/2+45p} {step/2} {11*u+u/2+35p} {step/2} {11*u+u/2+45p} {-step/2})

* SLICER AT OFS +63
rpp inp_step inpp {2.5k*res_scale}
rnp inn_step innp {2.5k*res_scale}
cwpp inpp 0 {1f*cap_scale*rx_wire_scale}
cwnp innp 0 {1f*cap_scale*rx_wire_scale}
xpos inpp innp clk vdd vdd vdd vdd vdd vdd vdd qp vdd 0 rx_slicer
cqp qp 0 {1f*cap_scale}
xloadp 0 vdd_bench qp qp_load INVx2_ASAP7_75t_R

* SLICER AT OFS -63
rpn inp_stepn inpn {2.5k*res_scale}
rnn inn_stepn innn {2.5k*res_scale}
cwpn inpn 0 {1f*cap_scale*rx_wire_scale}
cwnn innn 0 {1f*cap_scale*rx_wire_scale}
xneg inpn innn clkb 0 vdd vdd vdd vdd vdd vdd qn vdd 0 rx_slicer
cqn qn 0 {1f*cap_scale}
xloadn 0 vdd_bench qn qn_load INVx2_ASAP7_75t_R

.options klu rshunt=1e10

.control
set noaskquit
op
let supply = v(vdd)
let common = v(inp_set)
let half = supply/2
let low_read = supply/5
let high_read = supply*4/5
set common = "$&common"
set halfway = "$&half"
set low_read = "$&low_read"
set high_read = "$&high_read"
destroy all

* THRESHOLDS
* Both transients step at 0.5 ps at most, because the offset bench's slicers decided a fixed
* input differently from one period to the next at a 2 ps ceiling.
* Short runs from the operating point, which the slicer at ofs +63 starts in precharge and
* the one at ofs -63 in evaluation, so each reads its first decision after a whole
* precharge phase. Both bisect in the same runs. Only DC values are altered, so the netlist
* is not parsed again, and loop variables live in the const plot because every run makes a
* new plot.
setplot const
let lowp = 0
let highp = 0.5
let lown = -0.5
let highn = 0
let count = 0
while count lt 9
  let middlep = (lowp + highp)/2
  let middlen = (lown + highn)/2
  let level = $common + middlep/2
  alter vpp dc = level
  let level = $common - middlep/2
  alter vnp dc = level
  let level = $common + middlen/2
  alter vpn dc = level
  let level = $common - middlen/2
  alter vnn dc = level
  tran 0.5p 245p 0 0.5p
  set decidedp = 0
  set decidedn = 0
  meas tran qpend find v(qp) at=180p
  meas tran qnend find v(qn) at=240p
  set decidedp = "$&qpend"
  set decidedn = "$&qnend"
  setplot const
  destroy all
  if $decidedp gt $halfway
    let highp = middlep
  else
    let lowp = middlep
  end
  if $decidedn gt $halfway
    let highn = middlen
  else
    let lown = middlen
  end
  let count = count + 1
end
let threshold_p63_mv = (lowp + highp)/2*1e3
let threshold_n63_mv = (lown + highn)/2*1e3
echo "threshold_p63_mv = $&threshold_p63_mv"
echo "threshold_n63_mv = $&threshold_n63_mv"
* A search that ran to its outer end found no threshold
let searched = (highp lt 0.499)*(lown gt -0.499)

* STEPS AROUND THE THRESHOLDS
* Period k of the slicer at ofs +63 decides the step applied at 125k + 45 ps and is read at
* 125(k + 1) + 60 ps, in its next precharge, where the SR latch holds it. The slicer at
* ofs -63 runs half a period later. Period 0 sits on the threshold and is not read.
let level = $common + threshold_p63_mv/2e3
alter vpp dc = level
let level = $common - threshold_p63_mv/2e3
alter vnp dc = level
let level = $common + threshold_n63_mv/2e3
alter vpn dc = level
let level = $common - threshold_n63_mv/2e3
alter vnn dc = level
tran 0.5p 1750p 0 0.5p
let expected = vector(13)
let expected[1] = 1
let expected[2] = 0
let expected[3] = 1
let expected[4] = 0
let expected[5] = 0
let expected[6] = 1
let expected[7] = 1
let expected[8] = 0
let expected[9] = 0
let expected[10] = 0
let expected[11] = 1
let expected[12] = 1

* Right decisions are counted, so that a read that fails or sits between the rails counts
* as wrong. A failed meas keeps its old value, which is set to mid-rail first.
let right_p63 = 0
let right_n63 = 0
let period = 1
while period lt 13
  let when = (period + 1)*125p + 60p
  let qpnow = $halfway
  let qnnow = $halfway
  meas tran qpnow find v(qp) at=$&when
  let when = when + 62.5p
  meas tran qnnow find v(qn) at=$&when
  let want = expected[period]
  let rightp = (qpnow gt $high_read)*want + (qpnow lt $low_read)*(1 - want)
  let rightn = (qnnow gt $high_read)*want + (qnnow lt $low_read)*(1 - want)
  let right_p63 = right_p63 + rightp
  let right_n63 = right_n63 + rightn
  echo "period $&period: expected $&want, q at ofs +63 $&qpnow V, at ofs -63 $&qnnow V"
  let period = period + 1
end
let wrong_p63 = 12 - right_p63*searched
let wrong_n63 = 12 - right_n63*searched
let wrong_decisions = wrong_p63 + wrong_n63
echo "wrong_p63 = $&wrong_p63"
echo "wrong_n63 = $&wrong_n63"
echo "wrong_decisions = $&wrong_decisions"

* CPU TIME
* ngspice keeps no vector of its own CPU time, so it is read from ps.
set cpu = `ps h -o times -p $$`
let cpu_s = $cpu
echo "cpu_s = $&cpu_s"
.endc
.end
